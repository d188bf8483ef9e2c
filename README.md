# kelvin-crest

kelvin-crest is a self-trimming bandgap reference macro on IHP SG13G2. It gives a 1.2 V reference whose
temperature coefficient is trimmed on the die at one tester temperature. The macro heats its own die by about
30 K, compares VREF after heating with a sample taken before, and steps a 5-bit trim of the core's CTAT
resistor up from code 0 until the sign of dVREF/dT flips. It runs from 3.0 to 3.6 V on sg13_hv devices, with the
controller on the chip's 1.2 V core supply (VDDD), which the specification does not list.

## Block diagram

```
 CLK EN TRIM_START WAIT[1:0] TM CODE_FORCE[4:0] STEP                  CODE[4:0] SLOPE DONE
   |                                                                      ^
   v                                                                      |
 +------------------------------ trim_ctrl (VDDD) ------------------------+
 |  synchronisers -> phase FSM -> wait counter -> search and latched code |<--- por_n
 +---+-----------+-------------+------------------+-------------------+---+
     | lad[4:0]  | heat_on,    | trk_top,trk_bot, | sel_*, tm         |
     |           | heat_alive  | det_en,az,cmp    |                   |    level_up row (safe state
     v           v             v                  v                   |    while por_n is low)
 +--------+  +---------+  +--------------------+  +-----------+       |
 |bgr_core|  | heater_ |  | slope_detector     |  | test_mux  |--> TEST
 |2 trim_ |  | driver  |  | S/H on 20 pF, AZ   |  | buffers,  |
 |ladders |  | 93 mA   |  | preamp, latch -----+->| TGs       |   slope_n -> level_down -> SLOPE
 +---+----+  +---------+  +--------------------+  +-----------+
     +-- VREF ------------------+----------------------+-------------> VREF pin
 +-----+
 | por |--> por_n (VDD good and VDDD good)
 +-----+
```

| Block | File | Contents |
|---|---|---|
| bgr_core | analog/bgr_core.spice | current-mode core, Q1 16 and Q2 128 unit npn13G2, cascoded PMOS mirror with rppd source degeneration, low-noise two-stage Miller op-amp, start-up, bias outputs; drawn in layout/bgr_core.tcl |
| trim_ladder | analog/trim_ladder.spice | rppd R2 (fixed strips and five binary segments) with HV NMOS shorting switches, used twice |
| slope_detector | analog/slope_detector.spice | 400 kohm RC filters, T-switch sample and hold on a 20 pF cmim, three-stage auto-zeroed preamp, latch |
| heater_driver | analog/heater_driver.spice | regulated 93 mA sink into a 12 ohm rppd serpentine, EN gate, one-shot on heat_alive |
| test_mux | analog/test_mux.spice | TM-enabled buffers on VREF, the held sample and R1's top, transmission gates to TEST |
| por | analog/por.spice | VDD power-on reset and VDDD-good detector |
| level_up, level_down | analog/level_up.spice, analog/level_down.spice | VDDD to VDD shifters with a safe state, HV-input inverter on VDDD |
| top | analog/kelvin_crest.spice | wires the blocks and the controller's pins |
| trim_ctrl | rtl/trim_ctrl.sv | controller, with a vote at the codes next to the flip |

## Results

The core and its two ladders are drawn, DRC clean and extracted, and their own configuration judges the extracted
core's loop. The macro's benches still simulate the schematic, with the extracted net capacitances of the core as
lumped wire loads, because the extracted core slows them ten times or more (listed in signoff/pending). The figures
below come from `make test` on a clean clone on 2026-12-23 (42 minutes on 8 cores, 229 core-minutes of CPU), whose
`signoff run` ended SIGNOFF OPEN for bgr_core and, before por_release_margin was listed, SIGNOFF FAIL for
kelvin_crest on that one row. A second run with it listed ended SIGNOFF OPEN for both, with the same figures, in 34
minutes and 192 core-minutes. The one-compare noise figures come from `signoff sim signoff/kelvin_crest.toml noise`
at each corner in the same session.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| search lands on the swept flip, typical | 0 codes | 0 (code 16 on code 16, 9 steps) | tt (27 C ambient) | make test |
| search lands within one code, every corner | -1 to 1 codes | 0 at ss_cold (code 19) and ff_hot (code 14) | ss_cold (20 C), ff_hot (35 C) | make test |
| test-mode steps at the codes next to the flip | 0 wrong | 0 at every corner | every corner | make test |
| decision noise, one compare through the vote (estimate from .noise) | at most 70 uV (stretch 40) | 60.9 uV worst (ff_hot), 43.6 to 60.9 | schematic | make test |
| one compare's sigma, before the vote (estimate from .noise) | | 131.6 (tt), 108.5 (ss_cold), 158.7 (ff_hot) uV | schematic core | `noise` at each corner |
| detector error, 100 ms hold at 70 C, 30 samples | at most 200 uV | not measured: 14 of 90 runs stop on a time step; worst finished 38 (tt), 54 (ss_cold), 58 (ff_hot) uV | schematic | make test; the worst figures from `detector --samples 30`, see signoff/pending |
| detector error, isothermal at 27 C | at most 60 uV | 5 uV | schematic | make test |
| VDD current, heater and detector off | at most 16 uA (stretch 8) | 11.23 uA | schematic | make test |
| DC PSRR, worst of codes 0 and 31 | at least 45 dB | 76.3 dB worst (ss_cold) | schematic | make test |
| VREF error 100 us after a 10 us or 1 ms ramp | at most 1 % | 0.54 % worst (ss_cold, 10 us) | schematic | make test |
| core loop phase margin, 20 pF | at least 60 deg | 82.7 deg worst (ss_cold); extracted core 81.7 deg worst (ss_cold) | schematic, extracted | make test |
| core loop at codes 0 and 31, 0 and 20 pF | at least 60 deg | 82.0 deg worst (ss_cold) | schematic | make test |
| core operating point, 30 mismatch samples | 1.1 to 1.3 V | 1.182 to 1.210 V | schematic | make test |
| heater loop phase margin | at least 60 deg | 89.2 deg worst | schematic | make test |
| test-mux followers, 10 and 100 pF | at least 60 deg | 90.9 deg worst | schematic | make test |
| heater off after the clock stops | at most 50 us | 8.4 us worst (ff_hot) | schematic | make test |
| por_n release on a 1 ms ramp | at most 2.9 V | 2.86 V worst (ss_cold), 1.80 V at ff_hot | schematic | make test |
| release minus VREF-within-1 % supply | at least 0 V | missed: -0.195 V at ff_hot (listed) | schematic | make test |
| por_n delay after the later supply | at least 5 us | 15.7 us worst (ff_hot) | schematic | make test |

The drawn core is 1245 x 185 um (0.230 mm2), DRC clean in the kit's deck and matched by LVS (349 devices, 15
ports) once the schematic's wire loads are taken out, with 9.9 pF of extracted wiring. Its layout is in
doc/bgr_core_layout.png. The schematic's wire loads were estimates of 60 fF on the mirror gate and 20 to 40 fF on a,
ptat and VREF, and are now the extracted 231, 413, 331 and 62 fF. With the extracted core in a scratch configuration,
psrr read 76.4 dB and idle 11.2 uA at tt.

The reference sweeps of the search bench (schematic, DC sweeps at the trim ambient and 30 K above it) put the flip
at code 16 at tt (+102.5 uV at code 15, -132.8 uV at code 16), 19 at ss_cold (+147.2 and -89.8 uV) and 14 at
ff_hot (+67.8 and -165.9 uV). At the first closed-loop step, three codes below the flip, the detector's own error (live minus held
at the compare, against the swept change) was +3.7 uV at tt, -83.3 uV at ss_cold and +87.1 uV at ff_hot. At ff_hot
most of it is the heat term, since the heater's 363 mW heats the die by 35.6 K rather than the sweep's 30 K. In test
mode the error was +67 to +111 uV at every corner. The test mux's hold buffer, whose gate sits on C_H, is the likely
cause, which was not confirmed (listed in signoff/pending). In make test every corner landed on its swept flip after 9 steps (three single compares, three at
the flip and three at the code below it), and each search took 29.5 to 37 minutes against the 5 that the architecture set.

## Slope decision

Transient runs are noiseless, so the noise of the slope decision is an estimate from .noise (benches/noise.sp).
One compare decides the sign of the held sample minus live VREF 80 ms later, so the core's noise counts through
4 sin^2(pi f T), and the kT/C of the hold and tap capacitors and the preamp's noise add to it. The op-amp pair, its
degenerated loads and the degenerated mirror bring one compare to 131.6 uV at tt, about 0.6 of a code step, so a
single compare at a code half a step from the flip reads the wrong sign about one time in five. The controller
therefore votes at the codes next to the flip:

- A code that first reads a negative slope is compared again until one sign leads by three (VOTE_MARGIN), or until
  15 compares (VOTE_CAP), when the leading sign wins.
- If the negative slope is confirmed, the code below is voted on in the same way. A positive slope there ends the
  search on the code above it. A negative one moves the search down a code, and the vote repeats.
- A positive vote at the first code ends the vote, and the search climbs on with single compares.

benches/vote.py takes the one-compare sigma and the controller's VOTE_MARGIN and VOTE_CAP and prints the sigma that
would give the vote's error rate at half a code step (105 uV), which is the figure held to 70 uV. A search with no
noise spends three compares at the flip code and three at the code below it, so it takes five steps more than the
single-compare search (0.8 s at WAIT = 00). The cap bounds the worst case: a climb whose every code is voted back
to positive and a descent from code 31 to code 0 add up to 945 steps, 152 s at WAIT = 00.

## Running it

The project needs the chip machine's tools: ngspice 45 with the kit's OSDI models, Icarus Verilog, Magic and
KLayout for the drawn core, Python 3 with pytest, and `signoff`, the sign-off command installed on the machine. The
kit is read from `$PDK_ROOT`.

```
make layout     # draws bgr_core with Magic into build/layout/bgr_core.gds
make search     # closed-loop self-trim at the typical corner: landed and reference codes
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)
make test       # what CI runs: pytest, the controller smoke test, then signoff run on each configuration
```

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every row not met and every
part of the specification not built yet, each with its reason. CI runs `signoff run` on signoff/bgr_core.toml (kind
analog: DRC, LVS and the extracted core's phase margin) and on signoff/kelvin_crest.toml (every locked row), and
prints the CPU time of the whole test.

## How the search bench works

ngspice runs at one temperature, so `benches/search.py` splits every step into a cool segment (the last cycles of
TRACK, HOLD and the start of HEAT at the trim ambient plus the heat left from the last step) and a hot segment (the
end of HEAT, SETTLE, AZ, COMPARE and DECIDE at the temperature that the measured heater power gives through
100 K/W and 20 ms). The controller runs in d_cosim, and its state is saved at the end of one segment and loaded at
the start of the next.

- A search starts from the core's own operating point at code 16, with the whole macro then settling around it for
  400 us with the controller's pins held by DC sources through cell buffers.
- The reference code comes from one DC sweep at the ambient and one at 30 K above it, over a code source whose bits
  drive the ladder pins, seeded with that first state.
- The closed loop starts in TRACK three codes below the swept flip and runs to DONE. Every step moves the chain to
  its code and cool temperature by 400 us of tracking with the pins held, starting from the last segment's end.
- The hot segment starts from the cool segment's end, with the core and VREF from the same tracking run at the hot
  temperature, and with the hold and tap capacitors carrying their charge scaled by C(T_cold)/C(T_hot).
- Two test-mode steps at the forced codes below and above the flip run beside the closed loop. The first starts
  from IDLE with the hold and tap capacitors at 0 V and must read SLOPE 1, the second must read SLOPE 0.
- At every step the bench prints live minus held at the compare against the swept change for that code, which is
  the detector's own error with the heat terms in it.
- The bench fails when the swept flip is missing or outside codes 2 to 29, or when the search ends at code 0 with
  SLOPE 0 or at code 31 with SLOPE 1.

The design notes in `doc/notes/` record what the bench and the blocks needed.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one block a file, SPICE |
| rtl/ | the controller |
| benches/ | ngspice decks and the search bench with its helpers |
| layout/ | the Magic script that draws bgr_core, and its GDS post-processing and rendering |
| tb/ | the controller's smoke test and the d_cosim wrapper |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which is not part of sign-off |
| tests/ | pytest tests of the measurement code, planted faults under tests/faults/ |
| doc/ | the design review table, the crossing results, design notes and the layout plot |
