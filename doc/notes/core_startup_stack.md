# In-range start-up pull-up stopped the 1 ms start-up at ss_cold

## Symptom

The start-up pull-up is four 0.3u/100u HV PMOS in series, outside the kit's model range (L at most 10 µm). We tried forty 0.3u/10u devices in series, the same total length. The release ratio (replica current over pull-up current) stayed at 4.5 at tt and 3.2 at ff, -40 °C, 3.6 V, and the 10 µs start-up read 0.41, 0.55 and 0.02 % at the three corners. The 1 ms ramp at ss_cold stopped at 0.95 ms with "Timestep too small" on a Q2 unit.

## Cause

This stop was not reproduced. A 22-device stack stopped the same run at 0.80 ms, where the por's VDD detector trips and its NOR output good swings fast on a node with only gate loads. The device named in the message changed with the step limit. The design note "Start-up pull-up inside the model range" gives the runs.

## Status

The pull-up is now forty 0.3u/10u devices, folded into two tiers in the layout, and the por has a MIM on good. Both ramps run at every corner on the extracted core (design note "Start-up pull-up inside the model range").
