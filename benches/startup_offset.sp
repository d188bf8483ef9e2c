kelvin-crest VREF start-up with an op-amp input offset
* benches/startup_offset.py runs this deck once for each sign of the offset. It puts
* the offset on every device of the pair half xp1, after the marked lines, as a
* threshold shift before the 1 ms supply ramp. The correct point comes from a second
* core that starts without offset on a 10 us ramp and takes the same offset at 200 us,
* so it moves along its working branch to the point that the offset gives. That point
* must lie within 0.2 V of 1.2 V, so a reference that never started fails as well.

.param tramp=1m
.csparam t_check = {tramp+100u}
.csparam t_end = {tramp+200u}
.include ../analog/kelvin_crest.spice
.include pins_idle.inc
vsupply vdd 0 pwl 0 0 {tramp} {vdd}
vdigital vddd 0 {vddd}

* REFERENCE CORE
* code 16, as the ladder's reset code in the macro
vsupply_ref vdd_ref 0 pwl 0 0 10u {vdd}
xref vdd_ref 0 vref_ref tap_ref ptat_ref vdd_ref vdd_ref vdd_ref 0 0 0 0 vdd_ref gate_ref gate_ref bgr_core
cload_ref vref_ref 0 20p

.control
* OFFSET IN THE MACRO

* START-UP
* The transient pauses at 200 us to give the reference its offset.
stop when time > 200u
tran 0.5u $&t_end 0 1u
meas tran vref_ref_start find v(vref_ref) at=190u
* OFFSET IN THE REFERENCE
delete all
resume

meas tran vref_check find v(vref) at=$&t_check
meas tran vref_end find v(vref) at=$&t_end
meas tran vref_point find v(vref_ref) at=$&t_check
let outside = abs(vref_point - 1.2) gt 0.2
let offset_error_pct = abs(vref_check - vref_point) / vref_point * 100 + 100 * outside
echo offset_error_pct = $&offset_error_pct
.endc
.end
