Heater driver: current, power, one-shot hold and stop, EN cut-off, node range and idle current

* SUPPLIES
vsup vdd 0 {vdd}
vcore core 0 {vdd}

* BIAS FROM THE CORE
* A kit PMOS clamps ib near VDD when the driver leaves the 1 uA unused.
iib core ib 1u
vclamp clamp 0 {vdd-0.8}
xclamp clamp clamp ib core sg13_hv_pmos w=1u l=0.45u ng=1

* CONTROLS
* heat_alive toggles every 8 us from the first cycle of HEAT, as the controller
* drives it. In the first HEAT the clock stops high after the edge at 116 us,
* resumes with a falling edge at 204 us, and HEAT ends 8 us after the last
* edge. In the second HEAT, EN falls at 340 us.
vheat_on heat_on_src 0 pwl(0 0 20u 0 20.005u {vdd} 276u {vdd} 276.005u 0 308u 0 308.005u {vdd} 344u {vdd} 344.005u 0)
ven en_src 0 pwl(0 0 20u 0 20.005u {vdd} 340u {vdd} 340.005u 0)
vclock clock 0 pulse(0 {vdd} 20u 5n 5n 7.995u 16u)
vrunning running 0 pwl(0 0 19.9u 0 19.905u 1 123.9u 1 123.905u 0 203.9u 0 203.905u 1 270u 1 270.005u 0
+ 307.9u 0 307.905u 1 344u 1 344.005u 0)
vstopped stopped 0 pwl(0 0 123.9u 0 123.905u 1 203.9u 1 203.905u 0)
balive alive_src 0 v = v(running)*v(clock) + v(stopped)*{vdd}
rheat_on heat_on_src heat_on 1k
ren en_src en 1k
ralive alive_src heat_alive 1k

xdut vdd 0 heat_on heat_alive en ib heater_driver

.option vntol=1n

.control
tran 5n 400u

* FIGURES
* The sense resistor is about 2 ohm, so 2 uV across it is 1 uA of heater current.
meas tran idd_heat avg i(vsup) from=60u to=116u
let sink_drop = v(xdut.xloop.drain) - v(xdut.xloop.vsense)
meas tran sink_vds avg sink_drop from=60u to=116u
meas tran t_stop when v(xdut.xloop.vsense)=2u fall=1 td=116u
meas tran t_en_off when v(xdut.xloop.vsense)=2u fall=1 td=340u
meas tran t_ramp_low when v(xdut.xloop.vsense)=18m rise=1 td=200u
meas tran t_ramp_high when v(xdut.xloop.vsense)=167m rise=1 td=200u
meas tran idd_idle avg i(vsup) from=380u to=400u
let heater_ma = -idd_heat*1e3
let heater_w = -idd_heat*v(vdd)[0]
let stop_us = (t_stop - 116u)*1e6
let en_off_us = (t_en_off - 340u)*1e6
let ramp_us = (t_ramp_high - t_ramp_low)*1e6
let idle_na = -idd_idle*1e9
print heater_ma heater_w stop_us en_off_us ramp_us idle_na

* HOLD BETWEEN TOGGLES
* The lowest heater current over ten toggles against its average, and the
* one-shot's hold after the last edge, taken where the current has fallen by 1 %.
meas tran sense_avg avg v(xdut.xloop.vsense) from=40u to=116u
meas tran sense_min min v(xdut.xloop.vsense) from=40u to=116u
let hold_ratio = sense_min/sense_avg
let sense_held = 0.99*sense_avg
meas tran t_hold when v(xdut.xloop.vsense)=$&sense_held fall=1 td=116u
let hold_us = (t_hold - 116u)*1e6
print hold_ratio hold_us

* NODE RANGE DURING HEAT
* Every net of the driver, its ports included, from the start of the first
* HEAT to 4 us after the end of the second. A net added to the driver must
* be added to this list. A net that is missing leaves its limits at -1 kV
* and +1 kV, which fails both figures.
let inside = (time ge 20u) and (time le 348u)
let lowest = 1e3
let highest = -1e3
foreach net heat_on heat_alive en ib xdut.gate xdut.xloop.armed_b xdut.xloop.arm_mid xdut.xloop.armed xdut.xloop.run_b xdut.xloop.run_mid xdut.xloop.nb xdut.xloop.vset xdut.xloop.pb xdut.xloop.feed_src xdut.xloop.tail xdut.xloop.tail_src xdut.xloop.shift_a xdut.xloop.shift_b xdut.xloop.load xdut.xloop.drain xdut.xloop.vsense xdut.xloop.alive_b xdut.xloop.alive_d xdut.xloop.delay xdut.xloop.late_b xdut.xloop.late xdut.xloop.rise_mid xdut.xloop.kick_rise xdut.xloop.fall_mid xdut.xloop.kick_fall xdut.xloop.stale xdut.xloop.alive
  let net_low = -1e3
  let net_high = 1e3
  let net_low = vecmin(v($net)*inside + 1e3*(1 - inside))
  let net_high = vecmax(v($net)*inside - 1e3*(1 - inside))
  if net_low < lowest
    let lowest = net_low
  end
  if net_high > highest
    let highest = net_high
  end
end
let min_node_v = lowest
let max_over_vdd_v = highest - v(vdd)[0]
print min_node_v max_over_vdd_v
.endc

.end
