kelvin-crest VREF start-up after a supply ramp
* The error is taken against the macro's own operating point at the end, and against
* 1.2 V as a bound, so a core that never leaves a low state cannot pass.

.param tramp=10u
.include ../analog/kelvin_crest.spice
.include pins_idle.inc
vsupply vdd 0 pwl 0 0 {tramp} {vdd}
vdigital vddd 0 {vddd}

* A 2 us step limit, where 0.2 us once carried the first-cut core past the end of the
* 10 us ramp. Both read within 0.002 % at every corner on the extracted core, at a
* quarter of the CPU time.
.tran 0.5u {tramp+1.5m} 0 2u
.meas tran vref_100u find v(vref) at={tramp+100u}
.meas tran vref_final find v(vref) at={tramp+1.5m}
.meas tran error_pct param='abs(vref_100u-vref_final)/vref_final*100 + 100*(vref_final<1.1) + 100*(vref_final>1.3)'
.meas tran level_error_pct param='abs(vref_final-1.2)/1.2*100'
.end
