# Magic's MOS generator in a guard ring

We draw every MOS with Magic's own IHP generator (`sg13g2::sg13_hv_nmos` and `_pmos`) inside its guard ring, which gives each device the substrate or well tie that the latch-up rules (LU.a, LU.b) need. Three settings of the generator give geometry that the kit's deck refuses.

## Gate contact on one side only

With `topc 1 botc 0` (or the reverse) the generator shifts the device by 0.095 um and pulls the guard ring in on the side without a contact. The ring's pSD then lies closer to the gate than the 0.3 um (0.4 um in thick oxide) that pSD.i and pSD.j ask, and the deck reported 26 errors of pSD.i and pSD.i1 on the PMOS and 41 of pSD.j and pSD.j1 on the NMOS. We keep both gate contacts (the default) and leave the far one unused.

## Joined gates with gate vias

In its GDS, `conn_gates 1` with gate vias puts the metal2 gate strip 0.105 um from the metal2 of the drain and source columns, against 0.21 um in M2.b. Multi-finger devices are therefore drawn as single-finger units side by side, each in its own ring; the extraction merges the parallel units again, and LVS compares their total width with the schematic's.

## Minimum areas

- A 0.3 um finger (the weak PMOS of the start-up stack) has metal1 columns of 0.16 by 0.3 um, under the 0.09 um² of M1.d (8 errors). The script widens them over the gate by 0.3 um and outwards by 0.1 um.
- A 0.45 um gate (the ladder switches) has gate pads of 0.23 by 0.29 um, under the 0.144 um² of M2.d (32 errors). The near pad already carries the gate stub; the far one gets a 0.7 um metal2 stub of its own.

After these changes the whole block is clean (`signoff run signoff/bgr_core.toml`, drc item bgr_core).
