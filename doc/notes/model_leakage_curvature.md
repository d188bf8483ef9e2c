# Model: VREF turns up above 80 C

## Symptom

A quartic through VREF at -40, 0, 27, 80 and 100 C missed the extracted core's VREF at 57 C by 37 uV at tt, code 0, with exact fit points from a 1 K sweep. Other bases of five smooth terms (T ln T, T^3, 1/T, ln T) missed by 40 to 46 uV.

## Cause

The slope of VREF falls from 152 uV/K at -40 C to 103 uV/K at 80 C, as a bandgap's curvature does, and then rises to 120 uV/K at 100 C. The rise doubles every 7 to 8 K, which is junction leakage. No smooth polynomial through five points follows both the bow and the exponential, and the 53 K gap between 27 and 80 C lies where they meet.

## Fix

The model interpolates every row through its fit temperatures on five terms: 1, x, x^2 and x ln x with x = T / 373.15 K, and x^3 exp(-Eg / k (1/T - 1/373.15 K)) with Eg = 1.12 eV for the leakage. On the dense sweep at tt this misses by 2 uV at 57 C and by at most 8 uV from -40 to 100 C.

## What remains

The same leakage makes the code law weaker near 100 C. K, the change of VREF per change of R2's conductance, holds within 2e-4 up to 80 C and falls by 0.37 % at 100 C, and VBE at ptat moves by 38 uV with the code there. Only code 31 is taken at 100 C, so the model puts VREF at code 0 and 100 C about 285 uV high, and some of that reaches 57 C through the interpolation. This is most of the agreement error that remains (14 uV at code 0, tt). Taking both codes at 100 C would need a third start of the core run, about 1 s of CPU a sample.
