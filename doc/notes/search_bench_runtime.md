# Search bench: run time of a step

A search at the typical corner takes about 29 minutes against the 5 that the architecture set for it. We profiled step 4 of the typical search from a clean-clone run of make test (code 16, the first vote step), by rerunning its segment decks alone with `rusage all`.

## Where the time goes

| Part of the step | Simulated | Time points | CPU |
|---|---|---|---|
| cool settling run | 400 us, static pins | | 15 s |
| cool segment | 14 us (TRACK tail, HOLD, 9 cycles of HEAT) | 4247 (935 rejected) | 48 s |
| hot settling run | 400 us, static pins | | 9 s |
| hot segment | 106.5 us (8 cycles of HEAT, SETTLE, AZ, COMPARE, DECIDE) | about 5500 | 98 s |

- The flattened macro has 6322 circuit equations: 558 PSP transistors and 177 rppd resistors through OSDI, and the core's 144 HICUM units. One Newton iteration costs about 2.7 ms, of which the device load is 80 %, so a time point costs 11 to 14 ms.
- A quiet half clock period costs about 17 time points, because each clock edge restarts the step size from a fraction of a nanosecond.
- A controller output edge costs about 200 time points within 20 ns, with steps of 5 to 30 ps: the level shifter's latch regenerates (set_a and b_mid swing 3.3 V in 0.7 ns), then the heater's alive inverter and one-shot follow. heat_alive toggles every clock in HEAT, so the HEAT cycles of both segments cost half of the cool segment's points and a third of the hot one's.
- The vote and the start three codes below the flip make 9 steps at every corner.

Nine steps of about 9,700 time points at 12 ms each are 17 minutes before any settling run, so 5 minutes is out of reach with this netlist and reltol = 1e-4.

## Tried

- Operating points in place of the settling runs: they did not converge at every corner.
- trtol = 7 for the XSPICE parts: a hot segment stopped on a time step in Q1.
- 3 HEAT cycles in place of 8 at the start of the hot segment: the reading moved by 11 uV.
- A digital clock from an XSPICE d_source in place of the analog pulse and its adc_bridge: the cool segment took 2986 accepted points against 3311 and 51 s against 48 s, and the Icarus shim reported time reversals after rejected steps, so the controller could see time run backwards.

## Status

The search's run time stays listed. The remaining levers change the design or its tolerance: a slower heat_alive toggle, fewer vote repeats, or a looser reltol, which the microvolt decision does not allow.
