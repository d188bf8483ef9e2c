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
| bgr_core | analog/bgr_core.spice | current-mode core, Q1 16 and Q2 128 unit npn13G2, cascoded PMOS mirror, two-stage Miller op-amp, start-up, bias outputs |
| trim_ladder | analog/trim_ladder.spice | rppd R2 (fixed strips and five binary segments) with HV NMOS shorting switches, used twice |
| slope_detector | analog/slope_detector.spice | RC filter, T-switch sample and hold on a 20 pF cmim, three-stage auto-zeroed preamp, latch |
| heater_driver | analog/heater_driver.spice | regulated 93 mA sink into a 12 ohm rppd serpentine, EN gate, one-shot on heat_alive |
| test_mux | analog/test_mux.spice | TM-enabled buffers on VREF, the held sample and R1's top, transmission gates to TEST |
| por | analog/por.spice | VDD power-on reset and VDDD-good detector |
| level_up, level_down | analog/level_up.spice, analog/level_down.spice | VDDD to VDD shifters with a safe state, HV-input inverter on VDDD |
| top | analog/kelvin_crest.spice | wires the blocks and the controller's pins |
| trim_ctrl | rtl/trim_ctrl.sv | controller |

## Results

Every figure below comes from the schematic, since no block is drawn yet. The rows that the specification gives
on an extracted layout (supply current and PSRR) are judged on the schematic until bgr_core is drawn. The figures
were taken on 2026-12-22 with `signoff sim signoff/kelvin_crest.toml BENCH` on the committed netlists, one bench at
a time, as the Run column says; a whole `signoff run` was started but not seen to its end in that session, so its
spec/table.md is not quoted here.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| search lands on the swept flip code, typical | 0 codes | not measured: stopped on a time step at step 16; codes 0 to 12 read a positive slope | tt (27 C ambient) | `signoff sim ... search --corner tt`, 21 minutes to step 13 |
| search lands within one code, every corner | -1 to 1 codes | not measured | ss_cold, ff_hot | see signoff/pending |
| detector error, 100 ms hold at 70 C, worst of 30 samples | at most 200 uV | 129 uV (tt), 65 uV (ss_cold), 183 uV (ff_hot, 15 of 30 samples) | 70 C | `signoff run`, partial; 12 of 90 runs stopped on a time step |
| detector error, typical, nominal | at most 60 uV | 15 uV | tt | `signoff sim ... detector_nominal` |
| VDD current, heater and detector off | at most 16 uA (stretch 8) | 10.0 uA | tt | `signoff sim ... idle` |
| DC PSRR, worst of codes 0 and 31 | at least 45 dB | 74.1 dB | ff_hot | `signoff sim ... psrr`, three corners |
| VREF error 100 us after a 10 us or 1 ms ramp | at most 1 % | 0.37 % | ss_cold, 10 us | `signoff sim ... startup`, three corners |
| core loop phase margin, 20 pF on VREF | at least 60 deg | 89.2 deg | ss_cold | `signoff sim ... stability`, three corners |
| heater off after the clock stops (own row) | at most 50 us | 8.4 us | ff_hot | `signoff sim ... heater`, three corners |
| por_n released early (own row) | 0 events | 0 | every corner | `signoff sim ... por`, three corners |
| box TC after trim (model) | at most 40 ppm/C | not built | | see signoff/pending |

In the typical search run's reference sweep (the whole macro, 27 and 57 C), VREF is 1.1591 V at code 0,
1.1998 V at code 16 and 1.2430 V at code 31, and its change over the 30 K step is +3.41 mV at code 0, +112 uV at
code 15, -123 uV at code 16 and -3.89 mV at code 31, so the typical flip is at code 16, in the middle of a step. The
same run's cool segments measured 0.293 W of heater power at code 0, rising with the code, which is a heat step of
28.8 K rather than 30 K.

## Running it

The project needs the chip machine's tools: ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3 with
pytest, and `signoff`, the sign-off command installed on the machine. The kit is read from `$PDK_ROOT`.

```
make search    # closed-loop self-trim at the typical corner: landed and reference codes
make test      # what CI runs: pytest, the controller smoke test, then signoff run on signoff/kelvin_crest.toml
```

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every row not met and every
part of the specification not built yet, each with its reason.

## How the search bench works

ngspice runs at one temperature, so `benches/search.py` splits every step into a cool segment (the last cycles of
TRACK, HOLD and the start of HEAT at the trim ambient plus the heat left from the last step) and a hot segment (the
end of HEAT, SETTLE, AZ, COMPARE and DECIDE at the temperature that the measured heater power gives through
100 K/W and 20 ms). The controller runs in d_cosim, and its state is saved at the end of one segment and loaded at
the start of the next. The held sample's charge is carried across, scaled by C(T_cold)/C(T_hot). The reference
code comes from operating points of the same netlist at the ambient and 30 K above it for every code. The design
notes in `doc/notes/` record what the bench needed to run.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one block a file, SPICE |
| rtl/ | the controller |
| benches/ | ngspice decks and the search bench with its helpers |
| tb/ | the controller's smoke test and the d_cosim wrapper |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, planted faults under tests/faults/ |
| doc/ | the design review table and design notes |
