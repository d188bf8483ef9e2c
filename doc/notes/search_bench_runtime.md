# Search bench: run time of a step

A search at each corner took 57 to 59 minutes in make test on a clean clone (commit d5dc652), against the 5 that the
architecture set and the 10 that the verification budget allows. With the three searches and the other benches, make
test took 59.7 minutes and 348 core-minutes on 8 cores, which a 2-core machine could not finish inside CI's 120.

## Where the time went

We profiled step 4 of the typical search by rerunning its segment decks alone with `rusage all`.

| Part of the step | Simulated | Time points | CPU |
|---|---|---|---|
| cool settling run | 400 us, static pins | | 15 s |
| cool segment | 14 us (TRACK tail, HOLD, 9 cycles of HEAT) | 4247 (935 rejected) | 48 s |
| hot settling run | 400 us, static pins | | 9 s |
| hot segment | 106.5 us (8 cycles of HEAT, SETTLE, AZ, COMPARE, DECIDE) | about 5500 | 98 s |

- One Newton iteration of the flattened macro (8407 equations with the extracted core) costs about 5 ms, most of it
  in the OSDI device loads.
- Every clock edge is an analog breakpoint, so a quiet half clock period cost about 17 time points.
- A controller output edge costs about 270 time points within 20 ns: the cell buffer, the level shifter's latch, and
  the block behind it. heat_alive toggled every clock in HEAT.
- The first settling run spent 3.5 minutes (about 200 s of 211) in its operating point, and under load in CI 11.6
  minutes.

## Changes

- **Clock only at the edges.** The segment's clock is a PWL source that pulses only at the edges where an output of
  the controller can change (phase edges, the top plate opening in HOLD, heat_alive's toggles) and at every edge of
  COMPARE and DECIDE. The cosimulation wrapper runs the skipped cycles at the next edge through the controller's own
  next-state logic and prints an error, which fails the run, if any output would have changed in one of them. A
  step now has 4 clocked edges in its cool segment and 6 in its hot one, against 14 and 107.
- **Slower heartbeat.** heat_alive toggles every 8 cycles of HEAT, which also keeps the heater's one-shot from
  injecting below VSS (see the note on the heartbeat kick).
- **Settling runs with long steps.** Only their end is used, so they run with a 5 us step limit: 120 time points
  and 7 s instead of 827 and 14 s. VREF and the hold node end within 0.02 uV of the 0.5 us run.
- **A first state in under a minute.** The core and the por are solved alone (2 s), the macro's point is found
  around them with a 1 Gohm shunt on every node and KLU (40 s), and the macro settles from there with the real
  1e15 ohm shunt. The por's nodes come from its own point, because from the shunted ones the settling run stopped on
  a time step in its npn.
- **Reference sweep on KLU**, the hot sweep seeded with the first state settled at the hot temperature: 68 s for
  the hot sweep at tt instead of 86, no VREF moved by more than 0.02 uV.
- **Steps run ahead.** After 80 ms of COOL and 256 us of TRACK a step keeps nothing of the one before it except the
  die's temperature, so the closed loop runs the next step beside the current one, each from the first state, on a
  guess of the controller's decision and of the die's rise. The controller's own state and the measured heater
  powers check every guess, and a step run on a wrong guess is run again. The steps of the typical search read the
  same live minus held, to 0.1 uV, as the chained steps of the earlier bench.

## Result

At tt alone, with three helpers' simulations on the same 8 cores, the search took the figures recorded in
signoff/pending (search_runtime). A step costs about 90 to 110 s of CPU, of which the controller's edges are most,
so the search's CPU time stays near 20 core-minutes a corner.

## Tried and not kept

- Operating points in place of the settling runs: they did not converge at every corner.
- trtol = 7 for the XSPICE parts: a hot segment stopped on a time step in Q1.
- A digital clock from an XSPICE d_source: time reversals in the Icarus shim.
- 1 ns or 20 ns edges on the dac bridges in place of 5 ns: 785 and 817 time points against 793 to the end of the
  first hot edge, so no gain.
- The first state with the settling run's own 1e15 ohm shunt and nodesets on every level shifter: still in gmin
  stepping after 4.5 minutes. With 1 Gohm it took 56 s on Sparse and 26 s on KLU, with 1e11 and 1e12 ohm over a
  minute.
- The first state from a `uic` start: the por's npn stopped the first time point.
