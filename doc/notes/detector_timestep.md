# Detector: time step failures while the latch resolves

This is partly an open issue.

## Symptom

During the bisection some transients stopped with "Timestep too small" 0.3 to 0.4 us into COMPARE, and 12 of the 90 mismatch runs of the 100 ms row were voided. The bisection went on with the slope of the stopped transient, so the printed error of such a sample was wrong as well. ngspice named vref as the troubled node. vref is only the first free node of the deck and holds 20 pF, so every node had failed the convergence test at once.

A failing transient repeats only with the bisection's history, because each transient starts from an operating point seeded with the end state of the one before. We replayed the bisection of each failing sample to study it.

## Causes found and fixed

- The decision NOR pair had no defined state while the detector was off. In one ff_hot sample the operating point sat at its balance point (q and qb both at 1.75 V), and every transient of that sample stopped on the det_en edge as the pair resolved. en_b now clears qb while the detector is off.
- The latch tail node floated in reset, set only by leakage. It is now discharged with the other latch nodes.
- The strobe left the loaded delay stages as a slow ramp into the latch's reset devices. Three plain inverters now square it.
- The 1e16 ohm shunt on every node did not prevent the failures, and one replayed case passed only once it was removed. It is gone from the decks, so it no longer adds 0.12 fA on the hold node.
- A bisection that never leaves one edge of its window is repeated over 512 uV either side, so an error beyond the window is measured rather than clipped.

- The maximum step is 100 us rather than 1 ms. ngspice sets its smallest step to 1e-11 of the maximum step and merges breakpoints closer than 5e-5 of it, so at 1 ms it gave up below 10 fs and lost one corner of every 5 ns control edge. A run now costs about 41 s of CPU at ff_hot, against a budget of 30 s.

## What remains

The remaining stops come as the first plain inverter after the loaded delay stages switches, or as the NOR pair takes the decision. With all the fixes above, 2 of 30 samples at ff_hot, 6 of 30 at tt and 2 of 30 at ss_cold (70 C, 100 ms hold) still had a stopped transient. We tried these on replayed failures:

| Change | Result |
|---|---|
| more Newton iterations (itl4 = 50) | still fails |
| trapezoidal integration | fails later in the same run |
| KLU solver | the replayed failures pass, but 2 of 24 new samples fail |
| print step of 1 us | the replayed failure passes, 1 of 10 new samples fails |
| ideal resistors in place of the two rppd filter resistors | both replayed failures pass (ff_hot sample 3, and the isothermal typical run at a 1 ms step) |

The last row points at the kit's rppd model on vref and vref_tap. The filter resistors were not changed, and the failures stay listed in the pending file.
