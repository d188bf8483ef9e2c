# Heater current 5% high from amplifier offset

## Symptom

The first cut gave 97.1 mA at tt instead of 92.7 mA. The sense node sat 11.6 mV above vset.

## Cause

The input pair (L = 1 µm) and the PMOS load (L = 2 µm) worked at very different drain voltages, because the diode side of the load sits near VDD minus one threshold and the output side at the sink's gate voltage (about 1.4 V). With the short channels the loop gain was too low to hide the mismatch.

## Fix

The pair was lengthened to L = 4 µm and the load to L = 8 µm. The remaining error is 2.4 mV (1.3%), and rref was stretched from 715 µm to 717 µm to centre the typical current at 92.8 mA.
