# Slope capture after COMPARE

The first smoke run of the search ended with DONE at code 0 and SLOPE 0, although the detector stand-in reported a positive slope for every code below 7.

## Cause

The detector latch output is only guaranteed while cmp is high, and cmp is high for the single COMPARE cycle. slope_in passes through a two-flop synchroniser. On the edge that ends COMPARE the first flop captures the valid latch output, but the second flop still holds the value from the start of COMPARE, which is from before the latch fired. The FSM read that stale value and ended the search.

## Fix

We added a DECIDE phase of two cycles after COMPARE, with every analog control low. The first synchroniser flop captures slope_in on the edge that ends COMPARE, the second flop presents it one cycle later, and the FSM registers SLOPE and chooses the next step at the end of DECIDE. A step is 2 µs longer, which is negligible against the heat and cool times.

Hold margin at the capture edge comes from the path that makes cmp fall: the controller's clock-to-output delay, the VDDD buffer, the level shifter and the latch reset all lie between the edge and the change of slope_in.

The smoke testbench covers this case. Its detector stand-in drives slope_in 150 ns after cmp rises and clears it 80 ns after cmp falls.
