kelvin-crest power-on reset release on a 1 ms supply ramp, whole macro
* por_n must rise below the specification's 3.0 V minimum supply and only after
* VREF has come within 1 % of its final value, so a search that starts at once
* never sees an unsettled reference.

.param tramp=1m
.csparam vdd_half = {vdd/2}
.include ../analog/kelvin_crest.spice
.include pins_idle.inc
vsupply vdd 0 pwl 0 0 {tramp} {vdd}
vdigital vddd 0 {vddd}

.control
* The 1 us maximum step carries the core's HBTs through the trip of the por block at
* ss_cold, where the step otherwise collapses on a Q1 unit.
tran 0.5u 1.5m 0 1u
meas tran vref_final find v(vref) at=1.5m
meas tran release_v find v(vdd) when v(xdut.por_n)=$&vdd_half rise=1
let threshold = 0.99 * vref_final
meas tran ready_v find v(vdd) when v(vref)=$&threshold rise=1
let release_margin_v = release_v - ready_v
echo release_margin_v = $&release_margin_v
.endc
.end
