# Start-up pull-up inside the model range

## Design

The core's weak pull-up on y is forty HV PMOS in series (xpw0 to xpw39), each 0.3 µm wide and 10 µm long, with the gates on VSS. This is the narrowest width and the longest length that the kit's HV models cover. The 400 µm of channel equal the four 100 µm devices that the stack replaces, so it carries the same current (76 nA at tt), the replica leg stays at 0.34 µA and the start-up behaves as before. The output cascode xpc_o is two fingers of 6 µm, because a finger may be at most 10 µm wide.

The release ratio is the replica leg's current over the stack's at the core's operating point. It must be at least 3 at ff devices, -40 °C and 3.6 V, where the four 100 µm devices gave 3.28. `benches/startup_release.sp` reads it on the schematic core, because it names the devices (`signoff sim crossings/kelvin_crest_crossings.toml startup_release --schematic --corner CORNER`):

| Corner | Replica (nA) | Pull-up (nA) | Release ratio |
|---|---|---|---|
| tt | 340 | 76.4 | 4.45 |
| ss_cold | 342 | 71.2 | 4.80 |
| ff_hot | 337 | 79.4 | 4.25 |
| ff_cold_high (ff, -40 °C, 3.6 V) | 402 | 124 | 3.24 |

The deck runs without KLU. With KLU the schematic core's operating point at tt failed in gmin and source stepping.

## Layout

The layout script takes the stack from its own table and folds it into two tiers of twenty units below the channel. Each inner node is a metal2 bridge between neighbouring units, and the tiers meet at their right-hand ends, so only VDD, VSS and y take channel tracks. The far tier is the upper half of the stack in reverse, each unit with drain and source swapped. Its first drain is taken 1 µm to the left of its stub, so that its drop to VDD clears the near tier's drop to y.

The block is 1251 µm by 183 µm (0.228 mm²), against 1245 µm by 186 µm before. The extra width is the second finger of xpc_o in the upper row, and the folded stack is shorter than the four long devices were. A forty-unit stack in one row made the block 1414 µm wide.

`signoff run signoff/bgr_core.toml -j 2 --out build/startup/core_run` passed DRC, LVS and the planted fault, with 81.7 deg of phase margin on the extracted core.

## Shorter stack

A stack of 22 devices with the replica doubled (xpr 1u/10u, xrm_r 1u/1600u) would have been half as long and kept a ratio of 3.39 at ff_cold_high (schematic). On its extracted layout, the 10 µs start-up at ff_hot read 4.74 %. The doubled pull-up current lets y rise to 1.1 V during the ramp, xsu pulls the mirror gate down to 0.42 V, and VREF overshoots to 2.06 V. The op-amp then needs about 100 µs to bring the gate back. The stack's current sets how hard the start-up kicks, so it stays near 76 nA.

## Time step at the por's trip

The 1 ms start-up at ss_cold had stopped on "Timestep too small" with an earlier forty-device stack (0.95 ms, extracted, design note "In-range start-up pull-up stopped the 1 ms start-up at ss_cold") and with the 22-device stack (0.80 ms, schematic). The second stop was studied, and the first was not reproduced.

The stop falls where VDD passes 2.39 V and the por's VDD detector trips. The NOR output good, whose only load is the gates of one inverter, rises from 0.05 V to 0.41 V in 0.75 µs, and the supply current rises from 10.9 µA to 24.5 µA. The core is settled at 1.21 V by then. The device named in the message is not the cause, since it was a Q1 unit of the core with the bench's 2 µs step limit and the por's xqa_0 with 1.5 µs. The `startup_offset` run that stopped at 0.80 ms (design note "Core start-up locks with a positive op-amp offset") and the 1 µs limit in `por_release` meet the same trip.

The following runs were made by hand on the 22-device schematic deck, to 0.9 ms:

| Change | Result |
|---|---|
| none | stopped at 0.799 ms |
| 1.5 µs step limit | stopped at 0.798 ms |
| 1 µs step limit | ran through |
| itl4 = 40 | stopped at 0.799 ms |
| rshunt = 1 Tohm | stopped at 0.255 ms, in the core's own start |
| 20 fF on bad | stopped at 0.798 ms |
| 20 fF each on nor_mid, col_b_up and bias | stopped at 0.798 ms |
| 20 fF on good and bad | ran through |
| 4 µm by 4 µm MIM on good | ran through |
| MIM on good, 1.5 µs step limit | ran through |
| MIM on good, original replica | ran through |

The por now has that MIM (xcgood) from good to VSS. Without it, `por` read a rising trip of 2.5641 V and a shortest release delay of 30.53 µs at tt (2.5806 V and 42.60 µs at ss_cold). With it, the figures are 2.5642 V and 30.54 µs (2.5806 V and 42.61 µs). The forty-device stack as drawn also runs through without xcgood (1 ms at ss_cold, extracted and schematic), so the capacitor guards against the next change in the step history rather than mending the present design.

## Results

The runs are `signoff sim signoff/kelvin_crest.toml BENCH --corner CORNER --out build/startup/BENCH.CORNER` on the extracted core, with the crossings from crossings/kelvin_crest_crossings.toml, on 2026-12-24.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_high | ff_cold_high |
|---|---|---|---|---|---|---|
| startup, 10 µs ramp (%) | at most 1 | 0.41 | 0.45 | 0.0004 | 0.15 | 0.13 |
| startup, 1 ms ramp (%) | at most 1 | 0.014 | 0.014 | 0.012 | 0.009 | 0.007 |
| startup_offset (%) | at most 1 | 0.021 | 0.021 | 0.019 | | |
| startup_vddd_late (%) | at most 1 | 0.010 | 0.010 | 0 | | |
| por_release (V) | at most 2.9 | 2.564 | 2.581 | 2.546 | | |
| por_release_margin (V) | at least 0 | 0.529 | 0.470 | 0.550 | | |
| por_delay (µs, schematic core) | at least 5 | 30.5 | 42.6 | 21.8 | | |
| supply_current (µA) | at most 16 | 11.61 | | | | |
| core_phase_margin (deg) | at least 60 | 81.8 | 81.7 | 82.8 | | |
| core_phase_margin_codes, worst (deg) | at least 60 | 81.8 | 81.4 | 81.3 | | |
| core_op_mismatch, 30 samples (V) | 1.1 to 1.3 | 1.189 to 1.213 | | | | |
| decision_noise (µV) | at most 70 | 51.7 | | | | |

`core_op` on the schematic core (`--schematic`) read 1.182 to 1.210 V over the same 30 samples.

## Checking the start-up

With xpw0 taken out of the schematic, `startup` still passed at tt (0.41 % and 0.014 %), and with xsu taken out it passed at ss_cold (0.54 % and 0.017 %). The supply ramp alone starts the core, so `startup` cannot show that the start-up works. `startup_offset` can. With xpw0 taken out it read 81.5 % at ss_cold (`--schematic`), with VREF held at 0.22 V under +2 mV of offset.
