# Detector: held sample drifts with the time step

## Symptom

With the detector bench split into a hold run and compare runs, we tried a 1 ms maximum step for the hold in place of 100 us. detector_isothermal went from 5 to 45 uV and detector_long at ss_cold from 98 to 162 uV. The held sample at the end of the 100 ms hold (tt, 70 C, mismatch sample 1, gear) moved with the step in no particular direction:

| Maximum step | Hold node change over the hold |
|---|---|
| 1 ms | +8.6 uV |
| 100 us | -9.9 uV |
| 25 us | -3.5 uV |
| 10 us | +12.4 uV |

Each run drifts at a steady rate, about 0.1 uV/ms, which is a few femtoamperes into 20 pF. Tighter reltol, abstol and vntol did not change the pattern. Trapezoidal integration agreed within 5 uV across steps at tt, but at ss_cold and ff_hot it scattered by 17 and 33 uV.

## Cause

The kit's cap_cmim is a 55 mohm strip in series with the MIM capacitance, and its charge sits on the inner node behind the strip. On a floating node the current that charges the capacitor is the voltage across the strip divided by 55 mohm. In double precision a node at 1.2 V is resolved to about 3e-16 V, so that current is only known to about 5 fA, which is larger than the real leakage. An operating point of the hold node gives below 0.01 fA (see "Detector: hold node followed live VREF through the sampling switch", Fix), so the drift that the transient shows is rounding, not droop.

We checked this on the ff_hot sample in a scratch netlist. The table gives the held sample at the end of the hold against the plain capacitor at a 20 us step with gear.

| Hold and tap capacitors | Integration | 1 ms | 100 us | 20 us |
|---|---|---|---|---|
| kit cap_cmim | gear | +34.9 uV | -3.9 uV | not run |
| kit cap_cmim | trapezoidal | -10.4 uV | +2.8 uV | +22.3 uV |
| plain 19.9 pF | gear | -0.06 uV | -0.07 uV | reference |
| plain 19.9 pF | trapezoidal | -0.51 uV | -0.53 uV | -0.58 uV |
| plain 19.9 pF behind 55 mohm | gear | -4.8 uV | -23.0 uV | not run |

The plain capacitor converges, and the drift returns as soon as the 55 mohm strip is put back.

## What we do

The hold run keeps the 100 us maximum step and gear integration that the detector decks used before, so the rows read what they read before on every sample that finished then. The droop part of each detector figure therefore carries a numerical error of roughly 10 uV (tt) to 35 uV (ff_hot) over 100 ms, and more over the 640 ms hold. The search bench holds the same two capacitors through HEAT and is exposed in the same way.

## Still open

A converged figure needs the two floating capacitors without the 55 mohm strip in simulation (the kit's cmim_core element with the same area and mismatch scale), either in the kit's subcircuit or substituted by the bench. Both change how the macro is simulated, so neither is done here. With that change the hold could also run at a 1 ms step, which would save about 4 s of CPU per detector run.
