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

.control
ac lin 1 1 1
let psrr_code0 = -db(v(vref))
alterparam code_on=1
reset
ac lin 1 1 1
let psrr_code31 = -db(v(vref))
let psrr_db = min(ac1.psrr_code0, psrr_code31)
echo psrr_code0_db = $&ac1.psrr_code0
echo psrr_code31_db = $&psrr_code31
echo psrr_db = $&psrr_db
.endc
.end
