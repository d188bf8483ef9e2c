# Detector: preamp stages 2 and 3 ran out of tail headroom at ss_cold

## Symptom

After the preamp pairs were widened and their current doubled, the ss_cold run (3.0 V, 70 C, 100 ms hold) spread from -233 to +414 uV over 30 samples, while tt and ff_hot stayed within 58 uV. Before the change ss_cold had been the best corner (65 uV).

## Cause

Stages 2 and 3 take their inputs at vcm, which two stacked NMOS diodes put near 2 V. With 2 uA a side the 20/1 pairs need about 0.85 V of source-gate voltage, so their sources sat near 2.85 V and the tail devices had about 0.15 V at a 3.0 V supply. The tails left saturation, the stage gain fell and the latch offset reached the input again.

## Fix

vcm now comes from one diode (about 1 V). The stage 2 and 3 tails keep more than 1 V, and the pairs still have about 0.7 V from source to drain with the outputs near 1 V.

With a 100 us hold, the two worst ss_cold samples (29 and 20) fell from 414 and 233 uV to 14 and 34 uV, and spot checks at tt (samples 6 and 9: 34 and 11 uV) and ff_hot (samples 3 and 14: 42 and 30 uV) stayed as before.
