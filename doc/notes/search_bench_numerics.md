# Search bench: operating points and run time

## Symptoms

- The first cool segment stopped in its operating point with every node at NaN.
- With the operating point fixed, the segment stopped 1 ns into the run, with "Timestep too small" on the detector's sample control.
- The reference sweep took over 20 minutes for 64 operating points.
- A cool segment from the start of TRACK took 6 minutes.
- Hot segments stopped now and then with "Timestep too small" at the DECIDE to COOL edge, on a node far from any switch (the POR output).
- The operating point in the HEAT state, with the hold node floating, failed about one time in four even with the hold node given by .ic.

## Causes

- d_cosim drives its outputs low until its first event. In the operating point every control was therefore low, the track switches were open and the 20 pF hold node floated, which the solver could not resolve. The reference sweep had the same floating node, and each of its points fell back to a slow transient.
- When the operating point was forced to the tracking state, the controller's pins still read low for the first nanoseconds, so the level shifters and switches started to move against the forced state.
- Each clock edge is an analog breakpoint (see the note on d_cosim timesteps), so quiet phases still cost about 34 time points per microsecond, and HEAT with `heat_alive` and the heater's one-shot costs about 250.

## Fixes

- Each cool segment starts from an operating point of the same netlist with the controller's pins held by DC sources in the tracking state, started from the last step's point.
- In the segment, every pin is held at its loaded level for the first microsecond by XSPICE gates, before the first clock edge can change any output, and the controller's output takes over from then on.
- The reference sweep holds the track switches closed, as in COOL.
- The dac bridges give 5 ns edges into the cell buffers. With 1 ns edges the failing hot segment stopped at the same point under every tolerance tried, and with 5 ns it ran through.
- The hot segment starts from every node voltage at the end of the cool segment, with the detector's MIM charges scaled, so no operating point is needed in the HEAT state.
- Segments are short: 3 cycles of TRACK, HOLD and 9 cycles of HEAT cold, then 8 cycles of HEAT, SETTLE, AZ, COMPARE and DECIDE hot. The hot segment starts 8 cycles before HEAT ends, so that VREF has 104 us to settle to its hot value before COMPARE.
- Cool segments run up to three steps ahead of the last decided one, on the guess that the code steps up, with the hot segments beside them. A guess that the controller does not confirm fails the bench.
- The heater power is taken at the end of the cool segment, 9 us into HEAT, after the gate ramp.

## Still open

The typical search ran steps 1 to 13 (codes 0 to 12, each read as a positive slope, as the sweep predicts) and then stopped: the power-up point of step 16 stopped on a time step under all four stepping settings. ff_hot stopped the same way at step 5. The power-up transient is the weak part of the bench, and the next step is to start each cool segment from the previous hot segment's end, which already sits in COOL with the track switches closed.
