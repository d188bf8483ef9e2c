# Start-up bench stopped at the end of the 10 us ramp

## Symptom

With the quieter core, the `startup` bench at tt with a 10 µs ramp stopped at 10.23 µs with "Timestep too small" on a Q1 unit (npn13G2). The 1 ms ramp and the other corners ran.

## Cause

The step control collapsed on an HBT just after the corner of the supply ramp. It is a solver problem, because the same circuit runs through when the step is bounded.

## Fix

The transient has a maximum step of 0.2 µs. The 10 µs case reads 0.41 % at tt, 0.55 % at ss_cold and 0.02 % at ff_hot.
