# Search bench: operating points and run time

## Symptoms

- The first cool segment stopped in its operating point with every node at NaN.
- With the operating point fixed, the segment stopped 1 ns into the run, with "Timestep too small" on the detector's sample control.
- The reference sweep took over 20 minutes for 64 operating points.
- A cool segment from the start of TRACK took 6 minutes.

## Causes

- d_cosim drives its outputs low until its first event. In the operating point every control was therefore low, the track switches were open and the 20 pF hold node floated, which the solver could not resolve. The reference sweep had the same floating node, and each of its points fell back to a slow transient.
- When the operating point was forced to the tracking state, the controller's pins still read low for the first nanoseconds, so the level shifters and switches started to move against the forced state.
- Each clock edge is an analog breakpoint (see the note on d_cosim timesteps), so quiet phases still cost about 34 time points per microsecond, and HEAT with `heat_alive` and the heater's one-shot costs about 250.

## Fixes

- Each segment starts from an operating point of the same netlist with the controller's pins held by DC sources at the loaded phase (tracking for a cool segment, heating for a hot one). The hot point also carries each MIM capacitor's voltage, scaled for charge.
- In the segment, every pin is held at its loaded level for the first microsecond by XSPICE gates, before the first clock edge can change any output, and the controller's output takes over from then on.
- The reference sweep holds the track switches closed, as in COOL.
- Segments are short: 12 cycles of TRACK, HOLD and 12 cycles of HEAT cold, then 4 cycles of HEAT, SETTLE, AZ, COMPARE and DECIDE hot. The next cool segment runs beside the current hot one on the guess that the code steps up, and runs again if the controller decides otherwise.
