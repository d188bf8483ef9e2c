# Search bench: how a chain starts and moves between steps

## Symptoms

- The first search bench powered the macro up again for every step, and on a clean clone the typical search stopped
  on a time step in the power-up of step 16, the fast and hot one in step 5. A step took 80 to 130 s.
- With one power-up a search, the power-up still stopped on a time step in Q1 or at the supply node at one corner or
  another. A 50 or 100 us ramp, a 5 or 0.2 us step and a decoupling capacitor each moved the failure to another
  corner, and so did a change of tstart alone.
- An operating point of the deck that holds the controller in d_cosim fell back to a transient operating point and
  stopped there, with or without seeds.
- Operating points of the macro with the pins held by DC sources failed at one corner or another: from the kit's
  defaults, seeded with the core alone, and seeded with a settled state one code away. Every failure stopped in an
  npn13G2 of Q1 with the node voltages at NaN.
- The reference sweep as 32 separate operating points took over 4 minutes a temperature.
- With XSPICE's truncation tolerance raised from 1 to 7, a hot segment stopped on a time step in Q1 at the end of
  DECIDE; without it, and with a 0.1 us step, it ran through.

## Causes

- Q1's model stalls the step control while the core passes through low current, which every power-up does, and the
  whole macro's DC problem is badly conditioned around Q1. The core alone converges at every corner. Taking the
  heater or the detector out of the macro made a failing point converge, and tying the idle bias legs to VDD did
  not, so the cause was not found further.
- d_cosim has no usable DC state of its own.
- Every operating point of the sweep started from scratch.

## Fixes

- A chain starts from the core's own operating point at code 16, its bias outputs on VDD, and the whole macro then
  settles around it for 400 us with the pins held by DC sources through cell buffers. Q1 and Q2 never pass through
  low current. This ran at tt, ss_cold and ff_hot, where each power-up had failed at least once.
- A chain moves to each step's code and temperature by 400 us of tracking with the pins held, started with .ic on
  every node of the last segment's end, so every latch keeps its state. Pins that change move with a 5 ns edge
  after 10 ns. The hot segment takes the core's nodes from the same run at the hot temperature.
- The reference sweep is one DC sweep a temperature of a code source whose bits drive the ladder pins through
  behavioural sources and cell buffers, seeded with the first state, with gmin stepped down by 2 (about 10 s).
- XSPICE's truncation tolerance stays at 1.
- Each hot segment ends 3 ns after the clock edge that ends DECIDE, once the controller's next state is written and
  before the track switches move.
