# Core start-up locks with a positive op-amp offset

## Symptom

`startup_offset` puts a threshold shift on every finger of the pair half xp1 (the gate on ptat) before a 1 ms supply ramp, and compares VREF with a second core that started without offset and took the same shift once it ran. On the extracted core, +2 mV left VREF at 0.328 V at ss_cold, 72.1 % below the working point of 1.179 V. At tt and ff_hot, and with -2 mV at every corner, the error was 0.02 %. On the schematic at tt, +2 mV started and +4, +6 and +10 mV all stopped at 0.358 V.

The kit's mismatch gives the pair 0.18 mV of differential threshold sigma and the degenerated loads about 0.07 mV at the input, so 2 mV is about ten sigma.

## Cause

The locked VREF is the same 0.358 V at tt for every offset from 4 to 10 mV, so the core does not sit at a balance of the op-amp. It sits in a state with the op-amp's output at a limit, where the mirror carries about a third of its working current. The start-up releases as soon as its replica leg's current exceeds the weak pull-up's, and a third of the working current is already enough for that. The start-up therefore lets go while the core is still in the low state, and the offset keeps it there.

## Status

Not fixed. A release on VREF's level, or on a replica threshold above the low state's current, would keep the start-up active until the op-amp holds the working point. Either is a change to the core, so the layout and its extraction must follow. The row stands missed in signoff/pending.
