# Crossing runs

The sign-off corners put slow devices at 3.0 V and -40 C and fast devices at 3.6 V and 100 C. We ran each block's
shortest bench once more at the crossings of the specification's ranges that those corners do not reach, with
`make crossings` on 2026-12-24 on the design of commit 7a5ba68, with the core as its extracted layout and the other blocks as schematics. The benches that carry the test mux (por_release, startup, idle and detector_isothermal) were run again with the same commands after the PTAT input switch went into the test mux, and their figures are the ones below. The
corners are defined in crossings/kelvin_crest_crossings.toml:

| Corner | Devices | VDD | VDDD | Temperature | Resistors, capacitors, HBTs |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 100 C | bcs |
| ff_cold_high | ff | 3.6 V | 1.32 V | -40 C | bcs |
| ss_bcs | ss | 3.3 V | 1.2 V | 27 C | bcs |
| ff_wcs | ff | 3.3 V | 1.2 V | 27 C | wcs |

ss_cold_high takes VDDD at its low end, because VDDD's range does not depend on VDD and the level shifters' pull-downs have the least overdrive there.

## Results

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| core_phase_margin (deg) | at least 60 | 76.8 | 79.0 | 67.3 | 74.4 | 80.0 |
| core_phase_margin_codes, worst (deg) | at least 60 | 76.5 | 77.6 | 67.0 | 74.4 | 79.8 |
| psrr_dc (dB) | at least 45 | 84.4 | 70.6 | 81.7 | 75.2 | 77.3 |
| startup, 10 us ramp (%) | at most 1 | 0.21 | 0.34 | 0.19 | 0.28 | 0.59 |
| startup, 1 ms ramp (%) | at most 1 | **stopped** | 0.018 | 0.006 | 0.012 | 0.014 |
| supply_current (uA) | at most 16 | 10.9 | 12.5 | 13.2 | 12.8 | 10.7 |
| decision_noise (uV, estimate) | at most 70 | 43.7 | 61.2 | 46.0 | 54.2 | 49.6 |
| detector_isothermal (uV) | at most 60 | 23 | 31 | 43 | 33 | 11 |
| heater_stop (us) | at most 50 | 25.8 | 19.9 | 20.7 | 20.8 | 25.0 |
| heater_phase_margin (deg) | at least 60 | 89.2 | 89.4 | 89.2 | 89.3 | 89.2 |
| mux_phase_margin, worst (deg) | at least 60 | 88.3 | 73.9 | 78.7 | 75.9 | 85.4 |
| por_release (V) | at most 2.9 | 2.62 | 2.52 | 2.52 | 2.52 | 2.61 |
| por_release_margin (V) | at least 0 | 0.50 | 0.53 | 0.52 | 0.41 | 0.64 |
| level_shift_flips (edges) | 0 | 0 | 0 | 0 | 0 | 0 |
| level_shift_safe_state (outputs) | 0 | 0 | 0 | 0 | 0 | 0 |
| level shifter delay, worst (ns) | | 3.7 | 4.0 | 3.0 | 3.8 | 3.4 |

The stability deck carries the 1.4 pF that the test mux's PTAT follower puts on the PTAT node in test mode, which takes the lowest margin at ff_cold_high from 74.7 deg (earlier run, without it) to 67.0 deg. The heater rows heater_min_node, heater_max_node, heater_hold and heater_hold_ratio were met at every crossing (lowest node -0.245 V at ff_cold_high). The level shifter bench (benches/level_shift.sp) drives each shifter through a VDDD cell buffer and counts the edges that miss 10 % of the new rail within 100 ns.

## Failures

- **startup, 1 ms ramp, at ss_cold_high.** The run stopped on a time step at 0.166 ms, with VDD near 0.6 V, on the por's vddd_mid node. The 10 us ramp read 0.21 %. The case passed at VDDD 1.32 V earlier the same day. It is listed in signoff/pending and not mended.

## Mended since the earlier run

- **por_release_margin at ff_hot_low** (-0.23 V with the earlier por) now reads 0.53 V with the Brokaw por.
- **detector_isothermal at ss_cold_high and ff_cold_high** (63 uV and a stopped run) now read 23 and 43 uV. The latch's strobe delay is an RC of the preamp's own rppd and MIM (design note "Detector: strobe fires before the preamp settles at -40 C and 3.6 V").
- **supply_current at ss_cold_high** (stopped) now reads 10.9 uA.
- **por_release_margin at ff_cold_high and the 1 ms start-up at ss_bcs** failed in the first pass of this run (-1.08 V, and a stop at 0.76 ms), because VREF chattered near 0.6 V through the supply ramp with the PTAT follower's 1.4 pF on the core's PTAT node. The follower's input is now switched off that node while TM is low (design note "Test mux: two-stage followers for the tester's load").

The core loop's lowest margin, 67.0 deg, is at fast devices, -40 C and 3.6 V.
