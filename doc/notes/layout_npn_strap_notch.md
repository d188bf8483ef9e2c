# Metal1 notch at the npn13G2 base strap

## Symptom

The first npn array (144 units and their dummies) read 144 errors of M1.b (metal1 space or notch, 0.18 um) in the kit's DRC deck, one per unit, just above the collector bar.

## Cause

Each unit ties base to collector with a metal1 strap beside the emitter and takes the node up through a via1 above the collector bar. The strap was 0.30 um wide and the via's metal1 pad 0.40 um, so the pad stood 0.05 um proud of the strap and left a 0.15 um notch over the collector bar.

## Fix

The strap is as wide as the via pad (0.40 um, 0.75 to 1.15 um right of the unit's centre). The array is then clean, and LVS finds Q1 and Q2 with the dummies dropped (144 devices).
