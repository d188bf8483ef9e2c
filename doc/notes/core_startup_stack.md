# In-range start-up pull-up stopped the 1 ms start-up at ss_cold

## Symptom

The start-up pull-up is four 0.3u/100u HV PMOS in series, outside the kit's model range (L at most 10 µm). We tried forty 0.3u/10u devices in series, the same total length. The release ratio (replica current over pull-up current) stayed at 4.5 at tt and 3.2 at ff, -40 °C, 3.6 V, and the 10 µs start-up read 0.41, 0.55 and 0.02 % at the three corners. The 1 ms ramp at ss_cold stopped at 0.95 ms with "Timestep too small" on a Q2 unit.

## Cause

Not found. The forty-device stack adds 39 internal nodes that sit at microamps or less while VDD ramps slowly, and the stop falls in that phase. The four-device stack runs at every corner with the same core.

## Status

The four 100 µm devices are back, so the out-of-range pull-up stays open. Next candidates are a shorter stack of in-range devices with a narrower replica, or a different step setting on the 1 ms ramp, each to be run at all three corners and both ramps.
