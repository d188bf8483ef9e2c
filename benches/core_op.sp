kelvin-crest core operating point from the kit's defaults
* The reference sweep, the noise bench and the model all start from an operating point
* of the core, so every mismatch sample must reach the one near 1.2 V with no nodeset.

vdd vdd 0 {vdd}
xcore vdd 0 vref tap ptat vdd vdd vdd 0 0 0 0 vdd amp amp bgr_core
cload vref 0 20p
* KLU: on the extracted core, Sparse 1.3's pivot choice met a singular matrix on the
* long rppd chains and gmin and source stepping failed in one sample of thirty, whose
* transient op then stopped short at 1.05 V; with KLU that sample reads 1.206 V, as its
* power-up transient does (design note on the extracted core, section Operating point under mismatch).
.option klu

.control
op
let op_vref_v = v(vref)
echo op_vref_v = $&op_vref_v
.endc
.end
