# Detector: latch offset reached the input through too little preamp gain

## Symptom

The detector error over 30 mismatch samples at ff_hot (70 C, 100 ms hold) spread from -179 to +171 uV with a mean near zero, and the worst sample came within 17 uV of the 200 uV row. The spread was random, so auto-zero was not removing its main source.

## Cause

We took apart ff_hot sample 9 with a 100 us hold, where droop is negligible. At the compare instant the held sample was only 18 uV below tapf, but the gain from the preamp input to the latch input was about 140 (about 5 a stage), and the latch needed -12 mV at its own input to flip. The latch follows the last offset-storage capacitors, so its offset is never auto-zeroed and reaches the input divided by the preamp gain. With 8/1 pairs at 1 uA a side in moderate inversion, each stage gave only 5 to 7 into its 500 kohm loads.

## Fix

- The preamp pairs are 20/1 (two fingers) at 2 uA a side, so each stage gives 10 to 14 into the same loads and the output common mode moves to about 1 V.
- The coupling capacitors are 14 x 14 um (0.3 pF), about six times the gate of the next stage, so little gain is lost in the divider.

The gain to the latch input is now about 1200 at ff_hot, 0.35 us into COMPARE. A larger latch (input pair 8/2, cross-coupled devices doubled) did not change the error of the worst remaining sample, so the latch was left as it was. The remaining error is mostly systematic (+20 to +45 uV at ff_hot): charge from the reset switches of the offset-storage nodes and the input switch edges, each 5 to 15 uV at the input.

The table gives the worst of the samples that finished. The runs before the fix used the 200 kohm input filter and a 1 ms maximum step, the runs after it the 400 kohm filter and a 100 us maximum step. The tt and ff_hot runs after it still had two diodes for vcm (see the note on preamp headroom). Some samples still stop on a time step (see the note on detector time steps).

| Corner, 70 C, 100 ms hold | Worst before | Worst after |
|---|---|---|
| tt | 129 uV | 38 uV (24 of 30 finished) |
| ss_cold | 65 uV | 54 uV (28 of 30 finished, one vcm diode) |
| ff_hot | 183 uV (15 of 30 finished) | 58 uV (28 of 30 finished) |

The isothermal typical figure without mismatch is 7 uV, against 15 uV before.
