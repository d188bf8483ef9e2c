kelvin-crest heater current loop stability, loop broken at the sink's gate
* Middlebrook double injection between the error amplifier's output and the sink's
* gate: a voltage run and a current run, combined into the true loop gain.

.param mv=1 mi=0

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vcore core 0 {vdd}
iib core ib 1u

* CONTROLS
* heat_on and EN high, heat_alive still. The one-shot's timing node is held low,
* as the heat_alive edges keep it while heating, so the sink is on at DC.
vheat_on heat_on_src 0 {vdd}
ven en_src 0 {vdd}
rheat_on heat_on_src heat_on 1k
ren en_src en 1k
vheat_alive heat_alive 0 0
vstale xdut.stale 0 0

xdut vdd 0 heat_on heat_alive en ib amp sink heater_driver_loop
vinj sink amp dc 0 ac {mv}
iinj 0 sink dc 0 ac {mi}

.control
op
let heater_ma = -i(vsup) * 1e3
print heater_ma
ac dec 40 10 100meg
alterparam mv=0
alterparam mi=1
reset
ac dec 40 10 100meg
let tv = -ac1.v(amp)/ac1.v(sink)
let ix = -ac2.vinj#branch
let ti = -ix/(1 + ix)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_deg at=unity_hz
meas ac dc_gain_db find loop_db at=10
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg
.endc
.end
