Heater driver: current, power, one-shot stop, EN cut-off and idle current

* SUPPLIES
vsup vdd 0 {vdd}
vcore core 0 {vdd}

* BIAS FROM THE CORE
* A kit PMOS clamps ib near VDD when the driver leaves the 1 uA unused.
iib core ib 1u
vclamp clamp 0 {vdd-0.8}
xclamp clamp clamp ib core sg13_hv_pmos w=1u l=0.45u ng=1

* CONTROLS
* heat_alive toggles every 1 us, stops at 121.5 us, resumes at 159.5 us.
vheat_on heat_on_src 0 pwl(0 0 20u 0 20.005u {vdd} 250u {vdd} 250.005u 0)
ven en_src 0 pwl(0 0 20u 0 20.005u {vdd} 220u {vdd} 220.005u 0)
vclock clock 0 pulse(0 {vdd} 20.5u 5n 5n 0.995u 2u)
vwindow window 0 pwl(0 0 20u 0 20.005u 1 122u 1 122.005u 0 159u 0 159.005u 1 240u 1 240.005u 0)
balive alive_src 0 v = v(clock)*v(window)
rheat_on heat_on_src heat_on 1k
ren en_src en 1k
ralive alive_src heat_alive 1k

xdut vdd 0 heat_on heat_alive en ib heater_driver

.option vntol=1n
.tran 5n 300u

* FIGURES
* The sense resistor is about 2 ohm, so 2 uV across it is 1 uA of heater current.
.meas tran idd_heat avg i(vsup) from=70u to=115u
.meas tran heater_ma param='-idd_heat*1e3'
.meas tran heater_w param='-idd_heat*vdd'
.meas tran sink_vds avg par('v(xdut.xloop.drain)-v(xdut.xloop.vsense)') from=70u to=115u
.meas tran t_stop when v(xdut.xloop.vsense)=2u fall=1 td=121.5u
.meas tran stop_us param='(t_stop-121.5u)*1e6'
.meas tran t_en_off when v(xdut.xloop.vsense)=2u fall=1 td=220u
.meas tran en_off_us param='(t_en_off-220u)*1e6'
.meas tran t_ramp_low when v(xdut.xloop.vsense)=18m rise=1 td=159u
.meas tran t_ramp_high when v(xdut.xloop.vsense)=167m rise=1 td=159u
.meas tran ramp_us param='(t_ramp_high-t_ramp_low)*1e6'
.meas tran idd_idle avg i(vsup) from=280u to=300u
.meas tran idle_na param='-idd_idle*1e9'

.end
