# Level shifters at slow devices, high VDD and low VDDD

Each up shifter (level_up, and level_up_set for ladder bit 4) pulls one side of a cross-coupled HV PMOS latch down
through an HV NMOS whose gate sees only VDDD, in series with an NMOS gated by por_n. While por_n is low, the gated
NMOS are off and a reset pair holds the latch in its safe state. The down shifter (level_down) is an HV inverter
on VDDD. The up shifters are weakest with slow devices at -40 C, where the pull-down has about 0.18 V of overdrive
at VDDD = 1.08 V, and at VDD = 3.6 V, where the latch PMOS it must overpower is strongest.

## Crossing corner

VDDD has its own range of 1.08 to 1.32 V, whatever VDD is. No sign-off corner puts slow devices at 3.6 V, and the
crossing ss_cold_high had VDDD at 1.32 V. We moved ss_cold_high to VDDD = 1.08 V in place of adding a sixth
corner. At slow devices the low end of VDDD is the harder one for every block fed through a shifter, and the
crossings run stays at five corners. Note that the old crossing figures at ss_cold_high were taken at 1.32 V.

## Testbench

benches/level_shift.sp drives one level_up and one level_up_set from kit buffers (sg13g2_buf_1) on VDDD, and a
level_down from the level_up output. Each up output carries 50 fF of control line and the down output a buffer
input. por_n is low for 2 us with the inputs held against the safe state, then rises in 5 ns, and the pins give
four more edges 1 us apart. Every output must have held within 10 % of its old rail over the 100 ns before each
edge and must reach within 10 % of the new rail by 100 ns after it (a tenth of the controller's clock period).

| Figure | Meaning |
|---|---|
| failed_flips | edges, out of 15, that did not arrive in time or started from the wrong level |
| safe_state_errors | up outputs away from their safe state just before por_n rises |
| worst_delay_ns | slowest arrival after the pin's edge, the down shifter's through the up shifter |

A run takes about 3 s of CPU. The crossings configuration judges failed_flips and safe_state_errors against 0
(rows level_shift_flips and level_shift_safe_state).

## Results

`signoff sim crossings/kelvin_crest_crossings.toml level_shift --corner CORNER`, schematic:

| Corner | failed_flips | safe_state_errors | worst_delay_ns |
|---|---|---|---|
| tt | 0 | 0 | 3.55 |
| ss_cold | 0 | 0 | 3.92 |
| ff_hot | 0 | 0 | 3.63 |
| ss_cold_high (VDDD 1.08 V) | 0 | 0 | 3.67 |
| ff_hot_low | 0 | 0 | 3.98 |
| ff_cold_high | 0 | 0 | 3.02 |
| ss_bcs | 0 | 0 | 3.79 |
| ff_wcs | 0 | 0 | 3.41 |

At ss_cold_high a pull-down takes its latch node from 3.6 V to 30 mV in about 1 ns, and the up outputs arrive
2 to 3 ns after the pin's edge. The shifters need no change.

## Checks on the testbench

We narrowed both pull-downs of both up shifters in a scratch copy and ran the same bench:

| Pull-down | tt | ss_cold | ss_cold_high |
|---|---|---|---|
| 4 um in 2 fingers (design) | 0, 3.6 ns | 0, 3.9 ns | 0, 3.7 ns |
| 0.7 um, one finger | 0, 5.5 ns | 0, 21.8 ns | 12 failed, 151 ns |
| 0.4 um, one finger | 0, 15.6 ns | 12 failed | 13 failed, never arrived |

With 0.7 um the shifters still pass at ss_cold and fail only at the crossing, so the design keeps a margin of
about six in pull-down width there. A level_down with its PMOS at L = 4 um still arrived within 12.4 ns at
ss_cold_high.
