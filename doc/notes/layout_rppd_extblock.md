# rppd strips without EXTBlock

## Symptom

Magic's rppd generator writes PolyRes, SalBlock and pSD to GDS, but no EXTBlock (111/0). Without that marker the extraction in signoff takes a strip for no device, so LVS would miss every resistor.

## Fix

`layout/extblock.py` runs after Magic and adds EXTBlock over the pSD of every `rppd_*` cell, as the kit's own rppd cell has it. The script fails if it finds no rppd cell or one without pSD, so a renamed cell cannot pass silently.

## Note

The marker is as wide as the strip's pSD (0.68 um either side of a 1 um strip). Strips at a 1.5 um pitch break EXTB.b (0.31 um, 145 errors), so the pitch stays at 2.0 um.
