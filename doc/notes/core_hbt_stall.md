# Start-up bench stopped with a 1 ms ramp

## Symptom

The `startup` bench at tt with a 1 ms ramp stopped at 0.72 ms with "Timestep too small" on a unit of Q2.

## Cause

The npn13G2 card has self-heating on, with a thermal node per instance. Near zero collector current and at low VDD the solver stalled on that node. At the core's 34 nA a unit the self-heating is below 1 mK, so it does not matter to the design.

## Fix

Every npn unit in the core has `selft=0`. Both ramps now complete.
