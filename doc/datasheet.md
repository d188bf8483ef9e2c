# kelvin-crest datasheet

kelvin-crest is a 1.2 V bandgap reference macro on IHP SG13G2 that trims its own temperature coefficient. A current-mode core on an npn13G2 1:8 pair sets VREF = R3 (ΔVBE/R1 + VBE/R2), and a 5-bit code sets R2, which moves the CTAT weight. At one tester temperature the controller heats the die by about 30 K with an on-chip heater, asks a sample-and-hold slope detector whether VREF rose or fell, and steps the code up from 0 until the slope turns negative. The codes next to the flip are decided by a vote of repeated compares. The analog blocks run from VDD on sg13_hv devices, and the controller is synthesised onto sg13g2 standard cells and runs from VDDD.

Every figure below names its source. "CI" means the clean-clone run of make test at commit d5dc652 on 2026-12-23, whose rows are judged on the extracted core where the row holds the core and on the schematic elsewhere.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply and ground, heater included |
| VDDD, VSSD | supply | 1.2 V | controller supply |
| CLK | in | VDDD | 1 MHz clock |
| EN | in | VDDD | enables the macro; low aborts a step with the heater off and keeps CODE and DONE |
| TRIM_START | in | VDDD | with TM low, a rising edge in IDLE starts a search from code 0; with TM high it selects the PTAT node on TEST |
| WAIT[1:0] | in | VDDD | heat and cool times of 80 ms × 2^WAIT, read at the start of a step |
| TM | in | VDDD | test mode; a rising edge aborts a search |
| CODE_FORCE[4:0] | in | VDDD | forced code, registered in IDLE and at a STEP edge |
| STEP | in | VDDD | with TM high, a rising edge runs one step at the forced code |
| VREF | out | VDD | reference, about 320 kΩ output resistance set by R3 (321 kΩ in the netlist), no DC load |
| CODE[4:0] | out | VDDD | latched code, mid-scale after power-on until DONE |
| SLOPE | out | VDDD | sign of the last step, 1 for a rising VREF |
| DONE | out | VDDD | the search has ended and CODE is latched |
| TEST | analog out | VDD | open with TM low; with TM high VREF, the held sample or the PTAT node |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDD source impedance, with 1 nF decoupling at the VDD pin | | | 0.2 | Ω |
| VDDD (not listed in the specification; the controller's core supply) | 1.08 | 1.2 | 1.32 | V |
| CLK | | 1 | | MHz |
| VREF load capacitance | | | 20 | pF |
| Ambient during self-trim | 20 | | 35 | °C |
| Junction temperature, operation | -40 | | 100 | °C |

VDDD may arrive up to 1 ms after VDD. The power-on reset holds the controller until both supplies are up.

The VDD feed in the table is the one that the `search` bench uses. A higher impedance lets the heater's 93 mA turn-off step at the start of SETTLE disturb the compare, and through 0.8 Ω with no decoupling the typical search was seen to land one code above the flip (whole macro at tt and 27 °C, extracted core).

## Performance

| Parameter | Figure | Conditions | Source |
|---|---|---|---|
| VREF at the trim ambient, after trim | 1.1996 V (tt, code 16), 1.2142 V (ss_cold, code 19), 1.1904 V (ff_hot, code 14) | 27, 20 and 35 °C ambient | CI, `search` reference sweep, extracted core |
| VREF range over the codes | 1.159 to 1.243 V (tt), about 2.7 mV a code | 27 °C | CI, `search` reference sweep, extracted core |
| Landed code against the swept flip | 0 codes at tt, ss_cold and ff_hot | 9 steps from three codes below the flip | CI, `search`, extracted core |
| Heater power | 0.303 W (tt), 0.252 W (ss_cold), 0.365 W (ff_hot) | mean over the search's steps | CI, `search`, extracted core |
| VDD current, heater and detector off | 11.6 µA | tt | CI, `idle`, extracted core |
| DC PSRR of VREF | 76.3 dB worst | codes 0 and 31, every corner | CI, `psrr`, extracted core |
| Start-up, VREF within | 0.47 % worst | 100 µs after a 10 µs or 1 ms ramp | CI, `startup`, extracted core |
| Start-up with 2 mV op-amp offset | 0.021 % worst | either sign, every corner | CI, `startup_offset`, extracted core |
| Start-up with VDDD 1 ms late | 0.010 % worst | every corner | CI, `startup_vddd_late`, extracted core |
| por_n release | 2.58 V worst | 1 ms VDD ramp | CI, `por_release`, extracted core |
| Core loop phase margin | 76.5 ° worst | codes 0 and 31, 0 and 20 pF | CI, `stability`, extracted core |
| Decision noise (an estimate from .noise) | 43.7 to 61.2 µV rms | one compare through the vote, every corner | CI, `noise` and `vote`, extracted core |
| Detector error, 100 ms hold at 70 °C | 59 µV worst | 30 mismatch samples a corner, all 90 runs | CI at 7a5ba68, `detector`, schematic |
| Detector error, 640 ms hold at 71 °C | 94 µV worst | no mismatch | CI at d384c21, `detector_long`, schematic |
| Heater off after a lost clock | 23.6 µs worst | from the last heat_alive edge, which toggles every 8 clock cycles of HEAT | CI at d384c21, `heater`, schematic |

The trimmed box TC over mismatch comes from the real-number model's bench. Over 200 samples at tt its worst is 15.56 ppm/°C (median 11.5), with landed codes 5 to 28 and no range failure, and VREF at 27 °C spans 1.1738 to 1.2274 V before trim and 1.1454 to 1.2589 V after, because the trim moves the level by about 3.4 mV a code (model, `signoff sim` on 2026-12-24). The model agrees with the extracted core on VREF(57 °C) - VREF(27 °C) within 17.3 µV at every code and corner (`agreement`). Over 200 samples at ss_cold and ff_hot the worst box TC is 14.13 and 16.19 ppm/°C, with landed codes 8 to 30 and 3 to 26. One ss_cold sample lands at code 30 at 35 °C, one code beyond the range that the design keeps clear of the ends. The landing-code histogram is listed as open in the project's pending list.

## Trim time

One step lasts t_cool + t_heat + 357 µs, with t_cool = t_heat = 80 ms × 2^WAIT.

| WAIT | One step | 32 steps | Vote's bound, 945 steps |
|---|---|---|---|
| 00 | 0.160 s | 5.13 s | 152 s |
| 11 | 1.280 s | 41.0 s | 1210 s |

A search with no noise spends five steps more than a single-compare search, because the flip code and the code below it are each compared three times. The bound of 945 steps is a climb whose every code is voted back to positive followed by a descent from code 31 to code 0, each vote capped at 15 compares.

## Tester procedure

Self-trim:

1. Hold the die at an ambient of 20 to 35 °C with VDD (fed as in the operating conditions), VDDD and CLK applied, EN high and TM low.
2. Raise TRIM_START in IDLE. The search starts at code 0.
3. Wait for DONE, at most the trim time above for the chosen WAIT.
4. Read CODE and SLOPE. DONE with CODE = 31 and SLOPE = 1, or with CODE = 0 and SLOPE = 0, means that the flip lies outside the range, and the part is binned as a failure.

Test mode:

1. Raise TM in IDLE. A rising TM aborts a running search with the heater off.
2. Set CODE_FORCE. The ladder takes it in IDLE and at each STEP edge, and the search never overrides it.
3. Raise STEP. One step runs at the forced code and SLOPE gives its sign. STEP passes a two-cycle synchroniser, so a rising edge in the last 2 µs of a step is taken in IDLE and starts the next step. Wait for the step to end before the next rising edge.
4. TEST carries VREF, the held sample or, with TRIM_START high, the PTAT node. The followers are specified into 10 MΩ with 10 to 100 pF, and test mode draws about 26 µA more from VDD. VREF and the PTAT node read within 0.59 mV of their nodes over 30 mismatch samples at every corner. The held-sample follower keeps a small input pair, so that its gate charge does not disturb C_H, and it has 1.44 mV of random offset (one sigma, 3.16 mV worst of 30 samples). Allow 250 µs after a change of selection.

The detector's hold and tap capacitors are empty after power-up. When they first connect (the first step of a search, or the first test step), VREF dips to 0.875 V and comes back within 1 % of its level 121 µs later (tt, `search` test chain, extracted core). The sample is taken 80 ms later, so the step's decision is not affected, but a load that uses VREF during the first step sees the dip.

## Area

| Block | Area | Source |
|---|---|---|
| bgr_core with both trim ladders, drawn | 0.228 mm² (1251 × 183 µm) | `make layout`, DRC clean and LVS matched in CI |
| trim_ctrl, placed and routed | 10,621 µm² of standard cells | CI, `flow` |

The heater, slope detector, test mux, POR and level shifters are not drawn yet.

![bgr_core layout](bgr_core_layout.png)
