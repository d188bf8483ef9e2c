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
* In test mode the test mux's wide follower pair loads the PTAT node by about 1.4 pF.
cmux ptat 0 1.5p

* LADDER CODE
* The bits sit at VDD or 0, as the level shifters drive them.
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*floor(code/16)}

* OPERATING POINT PROBE
* The B source is v(vref)*v(op_ac), linearised about v(op_ac) = 0, so its AC output is
* the DC VREF that the same AC run works around. It loads nothing and adds no DC.
vop_ac op_ac 0 dc 0 ac 1
bop vref_op 0 v = v(vref)*v(op_ac)

* KLU, as in the core operating-point bench. With Sparse 1.3 both gmin stepping
* methods fail on a singular matrix on the extracted core at ff_hot, and only source
* stepping reaches the operating point.
.option klu

.control
* VOLTAGE INJECTION
ac dec 40 10 100meg
let op_vref_vinj_v = real(v(vref_op)[0])

* CURRENT INJECTION
alterparam mv=0
alterparam mi=1
reset
ac dec 40 10 100meg
let op_vref_iinj_v = real(v(vref_op)[0])
echo op_vref_vinj_v = $&ac1.op_vref_vinj_v
echo op_vref_iinj_v = $&op_vref_iinj_v

* LOOP GAIN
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

* A dead or stuck core can still show a loop with a wide margin. Outside 1.1 to 1.3 V
* in either run the margin is set to 0 deg, which fails the rows.
if not ((ac1.op_vref_vinj_v >= 1.1) & (ac1.op_vref_vinj_v <= 1.3))
  let phase_margin_deg = 0
end
if not ((op_vref_iinj_v >= 1.1) & (op_vref_iinj_v <= 1.3))
  let phase_margin_deg = 0
end
print phase_margin_deg
.endc
.end
