# Crossing runs

The sign-off corners put slow devices at 3.0 V and -40 C and fast devices at 3.6 V and 100 C. We ran each block's
shortest bench once more at the crossings of the specification's ranges that those corners do not reach, with
`make crossings` on 2026-12-23, on the schematic (the drawn core's extraction is in its own configuration). The
corners are defined in crossings/kelvin_crest_crossings.toml:

| Corner | Devices | Supply | Temperature | Resistors, capacitors, HBTs |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 100 C | bcs |
| ff_cold_high | ff | 3.6 V | -40 C | bcs |
| ss_bcs | ss | 3.3 V | 27 C | bcs |
| ff_wcs | ff | 3.3 V | 27 C | wcs |

## Results

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| core_phase_margin (deg) | at least 60 | 82.6 | 87.9 | 74.7 | 84.0 | 87.0 |
| core_phase_margin_codes, worst (deg) | at least 60 | 81.9 | 86.9 | 74.1 | 83.8 | 86.6 |
| psrr_dc (dB) | at least 45 | 84.4 | 70.7 | 81.7 | 75.2 | 77.3 |
| startup, worst of 10 us and 1 ms (%) | at most 1 | 0.48 | 0.34 | 0.21 | 0.28 | 0.58 |
| supply_current (uA) | at most 16 | stopped | 12.1 | 12.7 | 12.4 | 10.3 |
| decision_noise (uV, estimate) | at most 70 | 43.6 | 61.0 | 45.8 | 54.0 | 49.4 |
| detector_isothermal (uV) | at most 60 | **63, missed** | 29 | stopped | 41 | 35 |
| heater_stop (us) | at most 50 | 9.1 | 7.1 | 7.3 | 7.4 | 8.9 |
| heater_phase_margin (deg) | at least 60 | 89.2 | 89.4 | 89.2 | 89.3 | 89.2 |
| mux_phase_margin, worst (deg) | at least 60 | 90.8 | 91.2 | 90.7 | 91.0 | 90.9 |
| por_release (V) | at most 2.9 | 2.88 | 1.76 | 2.48 | 2.58 | 2.18 |
| por_release_margin (V) | at least 0 | 0.76 | **-0.23, missed** | 0.48 | 0.47 | 0.21 |

"Stopped" means that ngspice stopped on a time step, so the run gave no figure.

## Failures

- **por_release_margin at ff_hot_low.** With fast devices at 3.0 V and 100 C, por_n releases at 1.76 V on the 1 ms
  ramp, 0.23 V before VREF comes within 1 % of its final value. A search started at that moment would sample an
  unsettled reference. At ff_hot (3.6 V) the margin is 0.21 V. The cause was the VDD detector's trip on MOS
  thresholds. The detector is now a Brokaw cell (see the note on the por threshold spread), and `signoff sim` of
  `por_release` with the schematic core read a release at 2.52 V and a margin of 0.53 V at ff_hot_low. The table
  above still holds the figures of the earlier por, since `make crossings` has not been run again.
- **detector_isothermal at ss_cold_high.** 63 uV against 60 uV with slow devices at -40 C and 3.6 V. The row is
  held at tt only, where it reads 7 uV. The cause was not studied, and the case is listed in signoff/pending.
- **detector_isothermal at ff_cold_high** stopped on a time step at 100.28 ms, as the latch fired, which is the
  same stop that voids some detector_error runs.
- **supply_current at ss_cold_high** stopped on a time step at 19.2 us in an npn13G2 of Q1 during the power-up
  ramp, the stall that the search bench avoids by starting from the core's own operating point.

The core loop's lowest margin, 74 deg, is at fast devices, -40 C and 3.6 V.
