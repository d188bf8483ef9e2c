kelvin-crest DC PSRR of VREF at codes 0 and 31
* The ladder gates tie to VDD, as the level shifters drive them, so the switches'
* supply sensitivity is part of the figure.

.param code_on=0
vdd vdd 0 {vdd} ac 1
vc vc 0 dc 0
xcore vdd 0 vref tap ptat vdd vdd vdd c c c c c amp amp bgr_core
rsel_on c vdd {1e12*(1-code_on)+1}
rsel_off c vc {1e12*code_on+1}
cload vref 0 20p

* OPERATING POINT PROBE
* The B source is v(vref)*v(op_ac), linearised about v(op_ac) = 0, so its AC output is
* the DC VREF that the same AC run works around. It loads nothing and adds no DC.
vop_ac op_ac 0 dc 0 ac 1
bop vref_op 0 v = v(vref)*v(op_ac)

* Sparse 1.3, not KLU. With KLU the operating point at code 0 fails on the extracted
* core at ff_hot in every stepping method and in the transient op.

.control
* CODE 0
ac lin 1 1 1
let op_vref_code0_v = real(v(vref_op))
let psrr_code0_db = -db(v(vref))

* CODE 31
alterparam code_on=1
reset
ac lin 1 1 1
let op_vref_code31_v = real(v(vref_op))
let psrr_code31_db = -db(v(vref))

* A dead or stuck core passes little supply ripple to VREF and reads a large PSRR.
* Outside 1.1 to 1.3 V the figure is set to 0 dB, which fails the row.
if not ((ac1.op_vref_code0_v >= 1.1) & (ac1.op_vref_code0_v <= 1.3))
  let ac1.psrr_code0_db = 0
end
if not ((op_vref_code31_v >= 1.1) & (op_vref_code31_v <= 1.3))
  let psrr_code31_db = 0
end
let psrr_db = min(ac1.psrr_code0_db, psrr_code31_db)
echo op_vref_code0_v = $&ac1.op_vref_code0_v
echo op_vref_code31_v = $&op_vref_code31_v
echo psrr_code0_db = $&ac1.psrr_code0_db
echo psrr_code31_db = $&psrr_code31_db
echo psrr_db = $&psrr_db
.endc
.end
