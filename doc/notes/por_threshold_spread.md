# POR VDD threshold spread over corners

## Symptom

On the 1 ms ramp of the `por_release` bench, por_n rose at 1.80 V at ff_hot and at 1.76 V with fast devices at 3.0 V and 100 C, while VREF came within 1 % of its final value only at 2.00 V and 1.99 V. por_release_margin read -0.195 V and -0.23 V. At ss_cold the release was already at 2.86 V against the 2.9 V limit, so the threshold could not simply be raised.

## Cause

The VDD detector compared a divider tap with the threshold of one NMOS, and its pull-ups mirrored the divider current through a PMOS diode. The trip point therefore followed both threshold voltages, about -7 mV/K in total, and spread over 1.06 V between ss_cold and ff_hot. The core, on the other hand, needs about 0.8 V above VREF at every corner (2.0 to 2.1 V), so the window between the core's need and the 2.9 V limit was narrower than the spread.

## Fix

The VDD detector is now a Brokaw cell. Two npn13G2 groups share a base tap on a resistor divider from VDD, the wide one (16 units) with R1 in its emitter and eight times the narrow one's area (2 units), and both emitters return through R2. The two collector currents are equal exactly when the tap stands at the HBTs' bandgap voltage, about 1.09 V, so the trip follows the resistor ratio and hardly moves with process or temperature. Mirror copies of the two currents drive `vdd_bad` rail to rail.

- NMOS cascodes, with their gates on an upper tap at 0.8 of VDD, hold the collectors near 1 V, inside the HBTs' 1.6 V VCE rating.
- The divider's bottom section is shorted while por is high, so the base tap is 0.464 of VDD in reset and 0.5 once released (hysteresis).
- The narrow side's PMOS diode biases the VDDD detector's load and the release delay's source, so the separate bias branch is gone. The delay's source is 0.5u/10u, because that current grows with VDD above the trip.
- A first version took `vdd_bad` from a cascode drain. Its low level stayed near 1 V, which left the following NOR gate half on at 17 uA.

The block draws 0.70 uA at tt (0.33 uA before) and 0.91 uA at ff_hot.

## Rows

| Row | Limit | Reason |
|---|---|---|
| por_release | at most 2.9 V | 0.1 V below the specification's 3.0 V minimum, so a supply at its minimum with some droop never resets the controller |
| por_release_margin | at least 0 V | VDD at release minus VDD at which VREF first comes within 1 % of its final value; a search started at once must see a settled reference |
| por_delay | at least 5 us | por_n must wait for the later supply, with VDD ramped in 10 us and with VDDD 1 ms late |

| Corner | Release (V) | VREF within 1 % (V) | Margin (V) | Falling threshold (V) | Shortest delay (us) |
|---|---|---|---|---|---|
| tt | 2.56 | 2.03 | 0.53 | 2.11 | 30.5 |
| ss_cold | 2.58 | 2.11 | 0.47 | 2.09 | 42.6 |
| ff_hot | 2.55 | 2.00 | 0.55 | 2.12 | 21.8 |
| ff, 3.0 V, 100 C | 2.52 | 1.99 | 0.53 | 2.13 | 26.9 |
| ss, 3.6 V, -40 C | 2.62 | 2.12 | 0.50 | 2.08 | 32.9 |
| ff, 3.6 V, -40 C | 2.52 | 2.00 | 0.52 | 2.08 | 20.7 |

The figures come from `signoff sim` of the `por` and `por_release` benches on the schematic. At tt the cell trips at 2.40 V with the base tap at 1.11 V, and the release follows 0.16 V later on the ramp, because of the release delay.

The trip rests on the HBTs' area ratio and the mirrors' match. The kit's 10 % area sigma for each HBT instance gives about 2 mV sigma on the ratio's ΔVBE, which the cell multiplies by about 10 at the tap and by 2.1 at VDD, so one sigma is about 45 mV of VDD.
