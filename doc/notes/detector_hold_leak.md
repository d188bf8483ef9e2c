# Detector: hold node followed live VREF through the sampling switch

## Symptom

With a 132 uV step on VREF after HOLD, the held sample rose by about 14 uV over the 100 ms hold at 70 C, which is about 2.8 fA on 20 pF and above the 1.6 fA budget.

## Cause

The single sampling switch connected hold to filt, and filt follows live VREF during HEAT. Near the decision the two differ by the 110 ppm tap (about 132 uV), and the off switch and its junctions conducted across that difference.

## Fix

The sampling switch is now a T switch. trk_bot opens the hold-side switch, and trk_top then opens the filter-side switch and ties the middle node to tapf. The hold-side switch and its n-well then see tapf, which equals the held value near the decision. The remaining drift in the transient is about 6.5 uV over 100 ms at tt and 70 C (time step limit 100 us or less), and the DC leakage found from an operating point is below 0.01 fA.
