kelvin-crest start-up release ratio at the core's operating point
* The replica leg must pull y down against the weak stack with margin, or the start-up
* keeps pulling the mirror gate once the core runs. Currents are read by instance name,
* so the deck needs the schematic core (signoff sim --schematic).

vdd vdd 0 {vdd}
xcore vdd 0 vref tap ptat vdd vdd vdd 0 0 0 0 vdd amp amp bgr_core
cload vref 0 20p

.control
op
let replica_na = abs(@n.xcore.xpr.nsg13_hv_pmos[ids]) * 1e9
let pullup_na = abs(@n.xcore.xpw0.nsg13_hv_pmos[ids]) * 1e9
let release_ratio = replica_na / pullup_na
let op_vref_v = v(vref)
echo replica_na = $&replica_na
echo pullup_na = $&pullup_na
echo release_ratio = $&release_ratio
echo op_vref_v = $&op_vref_v
.endc
.end
