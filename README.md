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
| slope_detector | analog/slope_detector.spice | 400 kohm RC filters, T-switch sample and hold on a 20 pF cmim, three-stage auto-zeroed preamp, latch strobed through an RC of the preamp's own devices |
| heater_driver | analog/heater_driver.spice | regulated 93 mA sink into a 12 ohm rppd serpentine, EN gate, one-shot on heat_alive |
| test_mux | analog/test_mux.spice | two-stage followers biased only in test mode on VREF, the held sample and R1's top (switched off it while TM is low), transmission gates to TEST |
| por | analog/por.spice | VDD power-on reset and VDDD-good detector |
| level_up, level_down | analog/level_up.spice, analog/level_down.spice | VDDD to VDD shifters with a safe state, HV-input inverter on VDDD |
| top | analog/kelvin_crest.spice | wires the blocks and the controller's pins |
| trim_ctrl | rtl/trim_ctrl.sv | controller, with a vote at the codes next to the flip; placed and routed by the stock OpenROAD flow (flow/) |
| model | model/kelvin_crest_model.sv | real-number core VREF(T, code) fitted from ngspice runs at each sample, thermal RC, detector offset, droop and decision noise around trim_ctrl, compiled with Verilator (benches/model.py) |

## Results

The core and its two ladders are drawn, DRC clean and matched by LVS. Every bench of the macro that holds the core
simulates its extracted netlist: Magic's extraction with each resistor body folded onto its strip by
`layout/extracted.py`, which keeps 9.79 pF of Magic's 9.98 pF of wiring. Rows of blocks without a layout are judged
on their schematics. The figures below come from the clean-clone run of make test at commit 7a5ba68 on 2026-12-24
(its spec/table.md), except the model's, which are named in their rows. Each is at the three sign-off corners
unless the row says otherwise.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| search lands on the swept flip, typical | 0 codes | 0 (code 16 on code 16, 9 steps) | tt (27 C ambient), extracted core | `search` |
| search lands on the swept flip, every corner | within 1 code | 0 at every corner (codes 16, 19 and 14) | extracted core | `search` |
| test-mode steps at the codes next to the flip | 0 wrong | 0 | tt, extracted core | `search` |
| decision noise, one compare through the vote (estimate from .noise) | at most 70 uV (stretch 40) | 61.2 uV worst (ff_hot), 43.7 to 61.2 | extracted core | `noise` |
| detector error, 100 ms hold at 70 C, 30 samples | at most 200 uV | 59 uV worst (ff_hot), 2 to 59, all 90 runs | schematic | `detector` |
| detector error, 640 ms hold at 71 C, no mismatch | at most 200 uV | 94 uV worst (ss_cold), 38 to 94 uV | schematic | `detector_long` |
| detector error, isothermal at 27 C | at most 60 uV | 17 uV | schematic | `detector_isothermal` |
| box TC after trim at 20 and 35 C, worst sample | at most 40 ppm/C (stretch 25) | 16.19 ppm/C worst (ff_hot), 15.56 at tt and 14.13 at ss_cold, 200 samples a corner (outside CI, listed) | model, `signoff sim` on 2026-12-24 | `model` |
| model against transistors, VREF(57 C) - VREF(27 C), worst code | at most 60 uV | 17.3 uV worst (ff_hot), 11.3 to 17.3 | model and extracted core, `signoff sim` on 2026-12-24 | `agreement` |
| VDD current, heater and detector off | at most 16 uA (stretch 8) | 11.6 uA | tt, extracted core | `idle` |
| DC PSRR, worst of codes 0 and 31 | at least 45 dB | 76.3 dB worst (ss_cold) | extracted core | `psrr` |
| VREF error 100 us after a 10 us or 1 ms ramp | at most 1 % | 0.47 % worst (ss_cold, 10 us) | extracted core | `startup` |
| start-up with 2 mV of op-amp offset, either sign | at most 1 % | 0.021 % worst (ss_cold) | extracted core | `startup_offset` |
| start-up with VDDD 1 ms late | at most 1 % | 0.010 % worst | extracted core | `startup_vddd_late` |
| core loop phase margin, 20 pF | at least 60 deg | 76.9 deg worst (ss_cold), 1.5 pF of the test mux on the PTAT node | extracted core | `stability` |
| core loop at codes 0 and 31, 0 and 20 pF | at least 60 deg | 76.5 deg worst (ss_cold) | extracted core | `stability` |
| core operating point, 30 mismatch samples | 1.1 to 1.3 V | 1.189 to 1.213 V | tt, extracted core | `core_op` |
| heater loop phase margin | at least 60 deg | 89.2 deg worst | schematic | `heater_loop` |
| test-mux followers, 10 and 100 pF | at least 60 deg | 73.8 deg worst (ff_hot, 100 pF) | schematic | `mux_loop` |
| TEST against VREF and PTAT, 10 Mohm and 10 or 100 pF, 30 samples | at most 1 mV | 0.78 mV worst (tt) | schematic | `mux_reading` |
| TEST against the held sample, same load, 30 samples | at most 1 mV | 3.11 mV worst (tt), listed | schematic | `mux_reading` |
| heater off after the clock stops | at most 50 us | 23.6 us worst (ff_hot) | schematic | `heater` |
| lowest node in the heater driver during HEAT | at least -0.3 V | -0.184 V worst (ss_cold) | schematic | `heater` |
| highest node in the heater driver, less VDD | at most 0.3 V | 0.107 V worst (ss_cold) | schematic | `heater` |
| heater held after the last heat_alive edge | at least 16 us | 21.6 us worst (ss_cold) | schematic | `heater` |
| lowest heater current between toggles, against its average | at least 0.99 | 0.99998 | schematic | `heater` |
| por_n release on a 1 ms ramp | at most 2.9 V | 2.58 V worst (ss_cold) | extracted core | `por_release` |
| release minus VREF-within-1 % supply | at least 0 V | 0.47 V worst (ss_cold) | extracted core | `por_release` |
| por_n delay after the later supply | at least 5 us | 21.8 us worst (ff_hot) | schematic | `por` |
| controller bench failures | 0 | 0 | Icarus, model | `logic` |
| controller outputs unknown after reset | 0 | 0 | Icarus | `logic` |
| controller routing violations | 0 | 0 | stock OpenROAD flow | `flow` |
| controller setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 95.39 ns setup, 0.104 ns hold | stock OpenROAD flow | `flow` |

The run ended SIGNOFF PASS for bgr_core and SIGNOFF OPEN for kelvin_crest, with 32 of 34 rows met (open:
trimmed_box_tc, which runs outside CI, and mux_reading_hold, both listed) and all three planted faults of the macro
caught. make test took 34 minutes and 201.5 core-minutes of CPU on 8 cores, against the 30 minutes and 180
core-minutes that keep it inside CI's 120 minutes on a 2-core machine; `.ci/run` prints both, and the miss is listed
(make_test_budget). The three clean-clone runs before the start-up, test-mux and strobe changes took 20 to 23
minutes and 128 to 134 core-minutes. The search's test chain now watches VREF for 150 us after the first test STEP:
it dips to 0.875, 0.898 and 0.858 V (tt, ss_cold, ff_hot) and is back within 1 % after 121, 148 and 97 us. The
detector's own error in the test-mode steps fell from about +90 uV to -71 to +36 uV with the two-stage followers
and the switched PTAT input.

The drawn core is 0.228 mm2 (228,480 um2 in the bgr_core run of the same make test). Its layout is in
doc/bgr_core_layout.png. Its own configuration judges the loop's phase margin on the folded netlist. The op-amp pair
is interdigitated in groups of four.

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

The project needs the chip machine's tools: ngspice 45 with the kit's OSDI models, Icarus Verilog, Verilator 5 and a C++ compiler for the model, Magic and
KLayout for the drawn core, OpenROAD-flow-scripts under `$FLOW_HOME` for the controller, Python 3 with pytest, and `signoff`, the sign-off command installed on the machine. The
kit is read from `$PDK_ROOT`.

```
make layout     # draws bgr_core with Magic into build/layout/bgr_core.gds
make extracted  # extracts it and folds the resistor bodies into build/layout/bgr_core_sim.spice
make search     # closed-loop self-trim at the typical corner: landed and reference codes
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)
make test       # what CI runs: pytest, the controller smoke test, then signoff run on each configuration
make model      # the real-number model over 200 mismatch samples at each corner, outside CI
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

- The controller is clocked only at the edges where one of its outputs can change, and at every edge of COMPARE and
  DECIDE. The cosimulation wrapper runs the cycles in between at the next edge, through the controller's own
  next-state logic, and fails the run if an output would have changed in one of them.
- A search starts from the operating points of the core (at code 16) and of the por alone. The whole macro's point
  is found around them with a 1 Gohm shunt on every node, and the macro then settles for 400 us with the
  controller's pins held by DC sources through cell buffers.
- The reference code comes from one DC sweep at the ambient and one at 30 K above it, over a code source whose bits
  drive the ladder pins.
- The closed loop starts in TRACK three codes below the swept flip and runs to DONE. Every step moves the first
  state to its code and cool temperature by 400 us of tracking with the pins held, because after 80 ms of COOL and
  256 us of TRACK a step keeps nothing of the one before it but the die's temperature.
- The hot segment starts from the cool segment's end, with the core and VREF from a tracking run at the hot
  temperature, and with the hold and tap capacitors carrying their charge scaled by C(T_cold)/C(T_hot).
- The controller's vote registers drive no pin, so a step's analog run depends only on its code and the die's rise.
  Each is run once. A later step at the same code and rise replays that run's comparator reading through the
  controller's RTL in Icarus, and at every analog step the replay must agree with the cosimulation. The next step
  runs ahead on a guess of the controller's decision, and the controller's own state decides every step.
- Two test-mode steps at the forced codes below and above the flip run beside the closed loop, each from the end of
  the one before. The first starts from IDLE with the hold and tap capacitors at 0 V and must read SLOPE 1, the
  second must read SLOPE 0.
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
| layout/ | the Magic script that draws bgr_core, its GDS post-processing, the folding of its extraction and its rendering |
| tb/ | the controller's smoke test, its self-checking bench around the model, its reset test and the d_cosim wrapper |
| model/ | the real-number model |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for trim_ctrl |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which is not part of sign-off |
| tests/ | pytest tests of the measurement code, planted faults under tests/faults/ |
| doc/ | the datasheet, the design review table, the crossing results, design notes and the layout plot |
