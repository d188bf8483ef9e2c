# Phase margin of a broken loop read as large

## Symptom

To see the extracted phase-margin row fail, we drew the Miller capacitor at 3.6 um square instead of 36 um in a scratch copy of the layout. With the first floorplan (a 1.4 mm long channel), the `stability` bench read a phase margin of 328.9 deg (unity gain at 613 kHz, phase at unity gain +148.9 deg), and the row passed.

## Cause

`benches/stability.sp` forms the margin as 180 deg plus the phase at unity gain. `cph` unwraps the phase continuously, but once the phase at unity gain has passed -180 deg the sum can land above 180 deg instead of going negative, so a loop with no margin can read as a large one. Whether it does depends on small changes in the phase curve.

## Status

With the second floorplan the same break read -25.0 deg, and 11.4 um square (a tenth of the capacitance) read 15.0 deg. The present core has a 60 um Miller capacitor, and 19 um square (a tenth) reads -2.6 deg at tt, so the row fails in each of these cases. The hazard stays in the bench, which is shared with the specification's own core_phase_margin row, so it is not changed here. Folding the phase into (-360, 0] before adding 180 deg, or failing any margin above 180 deg, would remove it.
