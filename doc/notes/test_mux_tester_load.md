# Test mux: the followers read low into the tester's load

## Symptom

With the tester's 10 Mohm and 100 pF on TEST, `signoff sim` of `testmode_load` at tt (schematic) read VREF 14.5 mV low (-14.504 mV in the window before the select changes). The bench also read -14.5 mV for the held sample and -5.8 mV for the PTAT node. A forced code moves VREF by about 2.6 mV, so every reading must lie within 1 mV of its node.

## Cause

Each follower is a five-transistor OTA at a 1 uA tail. Its transconductance into the output is about 7.5 uS (a unity-gain frequency of 100 kHz into 12 pF in `mux_loop`), and the 120 nA that 10 Mohm draws at 1.2 V needs about I/gm = 16 mV of input difference.

## Trial

The trial follower was a current-mirror OTA with a mirror gain of 16 from each side of the pair to the output. The pair runs at 1 uA a side, and the output branch carries 16 uA, which gives a transconductance of about 250 uS. Every mirror is a wide-swing cascode whose input side is cascoded too, so each mirror's bottom devices see the same drain voltage. Without the cascodes, the output devices' drain voltages differed from their diodes' by up to 1.9 V, and the follower read 3 to 9 mV high.

The pair is 4 um by 0.5 um, which keeps the 2 um2 gate area of the 2 um by 1 um pair on the hold capacitor and puts it deeper in weak inversion. At its bias, its gate-to-tail capacitance is 5.4 fF against 6.2 fF for 2 um by 1 um at 1 uA and 41.8 fF for the old 8 um by 2 um. With the tail falling 33 mV between 27 and 57 C, that is about 9 uV on the 20 pF hold capacitor (single-device estimate, schematic). Because the three followers are still one design, `mux_loop` covers each of them.

While off, the tail, both pair drains, the cascode bias and every cascode source are pulled to a rail. The local inverter that drives the PMOS parking devices draws only leakage. With TM low and no bias current, the mux leaks 0.027 nA at tt and 3.0 nA at ff_hot against 0.006 and 0.70 nA before (operating point, schematic). The macro's `idle` bench at tt reads 11.61 uA.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF reading error, mux alone (mV) | -0.48 | -0.48 | -0.38 |
| held sample reading error, mux alone (mV) | -0.48 | -0.48 | -0.38 |
| PTAT reading error, mux alone (mV) | -0.13 | -0.16 | +0.01 |
| VREF, held sample, PTAT in `testmode_load` (mV) | stopped | -0.447, -0.446, -0.133 | stopped |
| mux_phase_margin, worst of 10 and 100 pF (deg) | 66.8 | 66.9 | 66.3 |
| mux supply current in test mode (uA) | 63.1 | 62.2 | 64.0 |

The reading errors come from a testbench of the test mux alone, with ideal sources on VREF, hold and PTAT, 1 uA into ib and the tester's load on TEST (schematic). The phase margins come from `signoff sim signoff/kelvin_crest.toml mux_loop` (transistors). Each follower draws about 20 uA in test mode (2 uA tail, 1 uA to the PMOS diode, 1 uA for the cascode bias, 16 uA in the output branch), and the mux's own bias draws the remaining 2 uA. The detector is not disturbed, because `detector_isothermal` at tt reads 3 uV against its 60 uV row (schematic).

## Mismatch of the trial

The small pair and the weak-inversion mirrors set a large random offset. In 7 of 10 mismatch samples at tt (the other 3 stopped on a time step), the 21 readings had a mean of +0.06 mV and a sigma of 6.8 mV, from -12.9 to +14.6 mV. That is well above the 1 mV nominal limit, so a tester reading on TEST is only good to about 7 mV (one sigma) until the offset is cut.

## Status

The trial is not in the design. Its random offset is larger than the systematic error that it removes, each follower draws 20 uA in test mode, and its phase margin is 66 deg against 90 deg for the five-transistor follower. The five-transistor follower has since been replaced by a two-stage follower with a wide pair for VREF and the PTAT node (see the note on two-stage followers for the tester's load).


The macro bench `testmode_load` no longer runs to its end. With the earlier mux and a 1 us maximum step it stopped at 40 us on the pin buffer node en, and with a 0.2 us step it stopped at 700 us on a core HBT (its VREF window had already read -14.5 mV). With this follower it ran through at ss_cold, but it stopped at tt (at 100 us and 300 us in two runs) and at ff_hot (at 100 us), each at a pin edge on a core HBT or a pin node (trk_top, lad0).
