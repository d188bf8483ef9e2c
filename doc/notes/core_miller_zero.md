# Core phase margin fell to 14 degrees

## Symptom

After the op-amp's second stage was degenerated, the `stability` bench read 13.8° at tt and 3.4° at ss_cold with the first core's 1.9 pF Miller capacitor and 52 kΩ nulling resistor.

## Cause

The degenerated second stage has an effective gm of about 2.5 µS. The Miller zero sits at 1/(2π Cc (1/gm - Rz)), so with Rz far below 1/gm (about 400 kΩ) it moved into the right half plane near 250 kHz, close to the loop's crossing. The peaking also raised the core noise by about 15 %.

## Fix

Rz is 1 MΩ (rppd, 4000 µm), which puts the zero in the left half plane, and Cc is 60 × 60 µm (5.4 pF). The margin is now 84 to 92° at codes 0, 16 and 31 with 0 and 20 pF at every corner. The planted fault on the Miller capacitor now shrinks it to 6 × 6 µm, and the margin then reads -32.7°.
