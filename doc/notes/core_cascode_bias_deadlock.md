# Core stuck at zero current after the first start-up fix

## Symptom

With the start-up pull-down on the mirror gate working, VREF stayed at 3 uV after a 10 us and a 1 ms supply ramp at tt. The mirror gate sat at 0.57 V, so every mirror PMOS was on, yet no leg carried current.

## Cause

The cascode bias `cas` was made by an NMOS that copied the bias leg, and the bias leg itself had a cascode on `cas`. With `cas` near VDD the cascodes were off, the bias leg carried nothing, and nothing pulled `cas` down. Zero current was a stable state of the bias loop, which the start-up circuit could not see because it acts on the mirror gate only.

## Fix

The bias leg (`xpm_bias`) has no cascode. Its current follows the mirror gate directly, so the start-up pull-down now also starts the cascode bias. Both ramps start at tt (schematic, `startup` bench).
