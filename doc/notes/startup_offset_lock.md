# Core start-up locks with a positive op-amp offset

## Symptom

`startup_offset` puts a threshold shift on every finger of the pair half xp1 (the gate on ptat) before a 1 ms supply ramp, and compares VREF with a second core that started without offset and took the same shift once it ran. On the extracted core, +2 mV left VREF at 0.328 V at ss_cold, 72.1 % below the working point of 1.179 V. At tt and ff_hot, and with -2 mV at every corner, the error was 0.02 %. On the schematic at tt, +2 mV started and +4, +6 and +10 mV all stopped at 0.358 V.

The kit's mismatch gives the pair 0.18 mV of differential threshold sigma and the degenerated loads about 0.07 mV at the input, so 2 mV is about ten sigma.

## Cause

The locked VREF is the same 0.358 V at tt for every offset from 4 to 10 mV, so the core does not sit at a balance of the op-amp. It sits in a state with the op-amp's output at a limit, where the mirror carries about a third of its working current. The start-up releases as soon as its replica leg's current exceeds the weak pull-up's, and a third of the working current is already enough for that. The start-up therefore lets go while the core is still in the low state, and the offset keeps it there.

## Fix

The replica's pull-down on y now passes through a series device, xsv (HV NMOS 2u/10u), whose gate is VREF. In the low state VREF is near 0.33 V, far below that device's threshold, so y stays high and xsu keeps pulling the mirror gate down until VREF is well above the threshold; in the working state xsv is fully on and y sits at 34 mV. The device is a row of the layout script's MOS table, and the drawn core passed DRC and LVS with it (`signoff run signoff/bgr_core.toml`, SIGNOFF PASS).

Measured after the fix, with `signoff sim` on 2026-12-23:

| Run | Figure |
|---|---|
| `startup_offset` at ss_cold, extracted core | +2 mV: 1.1782 V against 1.1785 V (0.020 %); -2 mV: 0.021 %. The old start-up read 72.1 % here. |
| `startup_offset` at ss_cold, schematic core | +2 mV: 0.021 %; the -2 mV run stopped on a time step in an npn of the POR at 0.80 ms, so that run has no figure on the schematic |
| release ratio at ff, -40 C, 3.6 V, operating point of the schematic core | replica 402 nA against the pull-up's 123 nA, 3.28, as before the change |

The old start-up is the break that this row was seen to fail on: it is the design before the fix, and it read 72.1 % at ss_cold.

## Status

Fixed. The other corners and the start-up rows of the whole macro are measured in make test.
