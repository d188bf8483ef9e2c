# Detector: time step failures while the latch resolves a tiny input

## Symptom

During the bisection, about one run in ten stopped with "Timestep too small" about 0.4 us into COMPARE, when the strobe fired with an input within a few microvolts of the threshold. ngspice named vref as the troubled node, and signoff voided the run.

## Cause

The strobe was delayed by an rppd and cmim RC that drove an inverter with a ramp of about 1.4 V/us. The failures always came while that inverter was in its transition region and the latch was close to balance. The exact mechanism was not isolated.

## Fix

- The strobe delay is now four loaded long-channel inverters (about 0.4 us in all), which give clean edges.
- The decks set rshunt to 1e16 ohm, which adds 0.12 fA on the hold node.
- The det_en source has an extra breakpoint 2 us before SETTLE, so the solver meets that edge with short steps after the long hold. Without it, 5 of 30 mismatch samples at tt (70 C) stopped there.

Before the extra breakpoint, about 100 bisection runs at tt, ss_cold and ff_hot (70 C) with four mismatch samples passed, and the 30-sample run at tt still lost 5 runs.
