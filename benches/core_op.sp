kelvin-crest core operating point from the kit's defaults
* The reference sweep, the noise bench and the model all start from an operating point
* of the core, so every mismatch sample must reach the one near 1.2 V with no nodeset.

vdd vdd 0 {vdd}
xcore vdd 0 vref tap ptat vdd vdd vdd 0 0 0 0 vdd amp amp bgr_core
cload vref 0 20p

.control
op
let op_vref_v = v(vref)
echo op_vref_v = $&op_vref_v
.endc
.end
