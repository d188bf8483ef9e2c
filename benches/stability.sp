kelvin-crest core loop stability, loop broken at the op-amp output
* Middlebrook double injection at the break between amp_out and gate: a voltage
* run and a current run, combined into the true loop gain.

.param mv=1 mi=0
.param code=16 cl=20p
vdd vdd 0 {vdd}
xcore vdd 0 vref tap ptat vdd vdd vdd c0 c1 c2 c3 c4 amp gate bgr_core
vinj gate amp dc 0 ac {mv}
iinj 0 gate dc 0 ac {mi}
cload vref 0 {cl}

* LADDER CODE
* The bits sit at VDD or 0, as the level shifters drive them.
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*floor(code/16)}

.control
ac dec 40 10 100meg
alterparam mv=0
alterparam mi=1
reset
ac dec 40 10 100meg
let tv = -ac1.v(amp)/ac1.v(gate)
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
