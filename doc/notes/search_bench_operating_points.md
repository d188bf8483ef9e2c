# Search bench: operating points in place of power-ups

## Symptoms

- The first search bench powered the macro up again for every step, and on a clean clone the typical search stopped
  on a time step in the power-up of step 16, the fast and hot one in step 5. A step took 80 to 130 s.
- With a single power-up per chain, the power-up still stopped on a time step at 39 us (an npn13G2 of Q1) once the
  detector's preamp had grown, with either XSPICE truncation tolerance.
- An operating point of the deck that holds the controller in d_cosim fell back to a transient operating point and
  stopped there, with or without seeds.
- The reference sweep as 32 separate operating points took over 4 minutes a temperature, and at 57 C the first point
  did not converge from the kit's defaults (gmin and source stepping both failed, rppd voltages beyond vmax).
- Operating points in IDLE, and in TRACK with TM high, did not converge either.
- An operating point from the kit's defaults left the detector's SR output latch at mid-rail.

## Causes

- A power-up transient of the whole macro meets every start-up edge of the core, the level shifters and the latches
  at once, and its success depends on small changes anywhere.
- d_cosim has no usable DC state of its own.
- Every operating point of the sweep started from scratch, and the core alone is hard to solve without a seed.
- In IDLE the detector floats the hold and tap capacitors and most of its preamp. With TM high the macro's point
  diverges in the core although the core and the test mux alone converge; the cause was not found.
- The SR latch keeps the last decision and has no reset, so DC leaves it undecided.

## Fixes

- Each chain starts from one operating point of the macro at the middle code with the controller's pins held by DC
  sources through cell buffers, and with the SR latch seeded as after a power-up. The start-up itself is the
  start-up bench's job.
- Each step starts from an operating point at the cool temperature, in the tracking state at the step's code,
  seeded with every node of the last hot segment's end. The hot segment starts from the cool segment's end with the
  core and VREF from an operating point at the hot temperature and the hold and tap capacitors carrying their charge.
  Transients start from these points with .ic on every node.
- The reference sweep is one DC sweep a temperature of a code source whose bits drive the ladder pins through
  behavioural sources and cell buffers, seeded with the first operating point (about 10 s).
- The test-mode chain takes its points with TM low and switches the test mux on for 200 us of tracking before each
  cool segment. Its step from IDLE starts from the tracking point with the hold and tap capacitors set to 0 V.
