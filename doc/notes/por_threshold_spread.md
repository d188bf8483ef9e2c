# POR VDD threshold spread over corners

The VDD detector compares a divider tap with the threshold of one NMOS, and its pull-ups mirror the divider current through a PMOS diode. The trip point therefore follows both threshold voltages, about -7 mV/K in total. The divider is set so that the ss_cold threshold stays below the 3.0 V supply minimum, so the typical threshold is 2.4 V rather than 2.6 V and at ff_hot por_n is released at 1.8 V.

## Rows

A release that is early only matters if the blocks cannot yet work, so we judge the release against the core on the same ramp. The por_release bench ramps VDD over 1 ms with VDDD present and the whole macro attached.

| Row | Limit | Reason |
|---|---|---|
| por_release | at most 2.9 V | 0.1 V below the specification's 3.0 V minimum, so a supply at its minimum with some droop never resets the controller |
| por_release_margin | at least 0 V | VDD at release minus VDD at which VREF first comes within 1 % of its final value; a search started at once must see a settled reference |
| por_delay | at least 5 us | por_n must wait for the later supply, with VDD ramped in 10 us and with VDDD 1 ms late |

| Corner | Release (V) | VREF within 1 % (V) | Margin (V) | Shortest delay (us) |
|---|---|---|---|---|
| tt | 2.38 | 1.73 | 0.66 | 20.8 |
| ss_cold | 2.86 | 1.90 | 0.96 | 25.6 |
| ff_hot | 1.80 | 1.59 | 0.21 | 15.7 |

The figures come from `signoff sim signoff/kelvin_crest.toml por por_release --corner tt,ss_cold,ff_hot` on the schematic. The falling threshold on the por block alone is 2.06 V (tt), 2.54 V (ss_cold) and 1.46 V (ff_hot).

The ss_cold release is 40 mV inside its limit. A tighter threshold needs a PTAT term against the threshold voltages, which a block without the core's bias cannot get cheaply.

## VDDD detector

Each 16 um pull-down of the VDDD detector is now two 8 um devices in series, so every device is inside the model's range. The release delays are now 15.7 to 30.3 us over the two cases and three corners.
