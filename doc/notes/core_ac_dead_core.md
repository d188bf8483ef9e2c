# Core AC benches passed on a dead core

## Symptom

The `psrr` and `stability` benches took their figures from whatever operating point the AC analysis found, and printed nothing about it. A core whose VREF sits near 0 V still passed psrr_dc, core_phase_margin, core_phase_margin_codes and core_phase_margin_extracted. With R3 shorted and the start-up disabled (scratch copy of the core, schematic, tt), the benches read:

| Row | Figure |
|---|---|
| psrr_dc | 154.2 dB, met |
| core_phase_margin | 89.0 deg, met |
| core_phase_margin_codes | 88.7 to 89.3 deg, met |
| core_phase_margin_extracted | 89.0 deg, met |

## Cause

A core with no current, or one held away from 1.2 V, couples almost no supply ripple into VREF, so the PSRR reads high. The op-amp loop does not pass through VREF, so it can keep a normal margin while VREF is wrong. Neither deck checked VREF.

## Fix

Each deck now reads the DC VREF of the same AC run that gives its figure, through a B source v(vref)*v(op_ac) whose control node carries AC 1 and DC 0. Its AC output is the DC VREF. It loads no node and adds nothing to the operating point. The reading is printed for each run (`op_vref_code0_v` and `op_vref_code31_v` in `psrr`, `op_vref_vinj_v` and `op_vref_iinj_v` in `stability`). If any run of a deck is outside 1.1 to 1.3 V, the deck prints 0 dB or 0 deg, which fails the row. A run that cannot measure (no unity-gain crossing, failed operating point) still voids the row.

The solver is chosen per deck:

- `stability` uses KLU. With Sparse 1.3 both gmin stepping methods fail on a singular matrix on the extracted core at ff_hot, and only source stepping reaches the operating point. With KLU, dynamic gmin stepping converges in every run at the three corners.
- `psrr` keeps Sparse 1.3. With KLU the operating point at code 0 fails on the extracted core at ff_hot in every stepping method and in the transient op, so the row would be void.

The figures on the extracted core are unchanged to the last printed digit:

| Corner | VREF, code 0 / 16 / 31 | psrr_dc | core_phase_margin | core_phase_margin_codes |
|---|---|---|---|---|
| tt | 1.159 / 1.200 / 1.243 V | 76.42 dB | 81.85 deg | 81.82 deg |
| ss_cold | 1.155 / 1.203 / 1.255 V | 76.34 dB | 81.86 deg | 81.59 deg |
| ff_hot | 1.162 / 1.194 / 1.227 V | 76.58 dB | 82.81 deg | 81.30 deg |

core_phase_margin_extracted reads the same as core_phase_margin. On the schematic the rows read 76.34 dB, 85.7 deg and 84.96 deg at worst, with the same VREF readings.

## Runs

The breaks were made in scratch copies of the core, used through `--schematic`. The core's own file was not changed.

| Break | Corner | psrr_dc | core_phase_margin | core_phase_margin_codes |
|---|---|---|---|---|
| R3 shorted, start-up disabled | tt, ss_cold, ff_hot | 0 dB, VREF 0.13 to 0.14 mV | 0 deg | 0 deg at all four |
| R3 shorted | tt | 0 dB, VREF 0.38 mV | void, no unity crossing | void, no unity crossing |

- With R3 shorted and the start-up disabled, the loop regulates normally and VREF is near 0 V. This is the case that the old decks passed. core_phase_margin_extracted reads 0 deg with the new deck and 89.0 deg with the old one.
- With R3 shorted alone, the start-up sees VREF low and pulls the mirror gate to 11 mV, so the loop has no gain and the margin cannot be measured. The old `psrr` deck passed at 75.5 dB.
- With only the start-up disabled, the operating point still reaches 1.200 V at tt, even with a nodeset at the zero-current state, so the solver does not give a dead core on its own here. The window check covers the case where it does.
