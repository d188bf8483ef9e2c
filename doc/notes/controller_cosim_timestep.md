# d_cosim runs stopping at the compare edge

A state-loaded deck of the controller and the detector's slope path (a first demonstration of the cosimulation, since removed) stopped with "Timestep too small" (on the VDDD source branch, on cmp or on slope_in) at the moment the controller's outputs changed for COMPARE, 1 ns after the clock edge.

## Cause

The clock came from an XSPICE d_osc. Its edges are events, not analog breakpoints, so the analog step before the failure ran from 5.4025 µs to 5.500333 µs, past the clock edge at 5.5 µs. d_cosim therefore received its clock input late and scheduled the outputs with a shortened delay. The next step, starting where the dac bridges begin their ramps, was cut down to about 1e-19 s without converging, although every analog node was still quiet. d_cosim is irreversible, so it cannot redo the late input.

The failure needs the slope return path (stand-in latch inverter and level_down): without either of them, or with the same analog chain driven by a pulse source and no d_cosim, the run completes. A 10 ns step limit made a 20 µs case pass but still failed in the 320 µs run.

## Fix

The clock is now an analog pulse source with 1 ns edges, read into d_cosim through an adc bridge, so each clock edge is an analog breakpoint. Both runs of that deck completed with a 100 ns print step and no step limit. The adc bridges use one threshold (0.6 V) so that a clock edge never passes through an unknown state, which Verilog would count as a second rising edge.

## Related start-up details

- d_cosim drives its inputs to 0 at start and gives no por_n edge at time 0. Registers that ctrl_state.in did not name came up unknown, so the wrapper now sets every register to its reset value before it applies the file.
- A clock that starts high gives a rising edge at time 0, which consumes one cycle of the loaded state. The pulse source starts low and rises first at 0.5 µs.
- d_cosim reports "output scheduled with impossible delay" once at 1 ns, for the outputs that the wrapper rebuilds at time 0. The outputs still take their loaded values at about 2 ns.
