# Search bench: the held charge was carried on the wrong node

## Symptom

The detector's own error at the first step of the typical search read -125 uV (live minus held 452 uV against a
swept change of 577 uV), about the size of the hold capacitor's TC shift over the heat step, which the 110 ppm tap
was meant to cancel.

## Cause

The kit's `cap_cmim` is a subcircuit: a 55 mohm strip from the top plate to an inner node `1`, and the capacitance
from that node to the bottom plate. The bench scaled the voltage of the top plate alone by C(cold)/C(hot) in the
hot segment's initial conditions, and left the inner node at its cool value. One nanosecond into the segment the top
plate had followed the inner node back to the unscaled voltage, so the hold capacitor's TC never acted and the tap's
110 ppm stood alone as an error. The first search bench had the same flaw.

## Fix

The bench sets both the top plate and the kit's inner node of each carried capacitor (`charge()` in
`benches/search.py`, with a pytest case). Only the hold and tap capacitors are carried, since they are the ones that
float through HEAT. At the first typical step the detector's error then read +4.4 uV.
