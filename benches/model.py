import fcntl
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import spicetools as st

ROOT = st.ROOT

# CORE FIT
# VREF enters the fit at FIT_TEMPS only. One temperature sweep takes every point of SWEEP, at code 31 where the
# point is in CLOSED_TEMPS and at code 0 elsewhere, and a second sweep takes 27 C at code 0 with a twin 1 mK above
# it at code 31. The ladder's open segments are read at every code-0 point and its closed switches at every
# code-31 point.
FIT_TEMPS = (-40.0, 0.0, 27.0, 80.0, 100.0)
SWEEP = (-40.0, 100.0, 20.0)
CLOSED_TEMPS = (-20.0, 20.0, 60.0, 100.0)
ROOM = 27.0
TWIN = 0.001                    # K
TOP_CODE = 31
BITS = 5
VREF_WINDOW = (1.0, 1.4)        # V, a core outside it is not at its working point
VREF_LOAD = "20p"
HEATER_INPUT = 0.9              # V, the heater's bias input, where the core's heater leg ends

# DETECTOR
# The offset and the hold node's leakage are taken at 71 C, the hottest compare (35 C ambient plus the heat step
# at 3.6 V). One short run from the end of AZ to the latch's strobe gives the preamp's reading with held and live
# equal, and a small-signal point in COMPARE gives its gain, so the offset is the reading over the gain.
DETECTOR_TEMP = 71.0
RELEASE = 10e-9                 # s, hold node let go
COMPARE_AT = 20e-9              # s, AZ ends and COMPARE starts
DETECTOR_STOP = 1.5e-6          # s, past the strobe at every corner
DETECTOR_STEP = 10e-9           # s, largest time step
FINE_STEP = 2e-9                # s, largest time step of a run retried after a time-step failure
READ_LEAD = 20e-9               # s, reading taken this long before the strobe, ahead of the latch's kickback
GAIN_AT = 100.0                 # Hz, above the storage leaks' corner and below the filters' poles
PROBE_OHM = 1e9
DETECTOR_GAIN = (100.0, 1e5)    # V/V, range of a working preamp
DETECTOR_LINEAR = 0.5           # V, largest reading taken as linear
T_HOLD = 80e-3                  # s, hold at WAIT = 00

# DECISION NOISE
# One compare's sigma per corner, the noise bench's .noise estimate as recorded in the design note on core noise
# and the slope decision. A .noise of the extracted core takes longer than a whole sample here, so it is not rerun.
ONE_COMPARE_V = {"tt": 131.6e-6, "ss_cold": 108.5e-6, "ff_hot": 158.7e-6}

# SEARCH
AMBIENTS = (20.0, 35.0)
BOX = (-40.0, 100.0)
HARNESS = ["tb/model_search.sv", "model/kelvin_crest_model.sv", "rtl/trim_ctrl.sv", "tb/model_harness.cpp"]
VERILATOR_FLAGS = ["--cc", "--exe", "--build", "--timing", "-O3", "--x-assign", "fast", "--x-initial", "fast",
                   "-Wno-fatal", "--top-module", "model_search", "-CFLAGS", "-O2", "-MAKEFLAGS",
                   "OPT_FAST=-O2 OPT_SLOW=-O1"]


# SETTING

def setting(bench):
    """Run folder, header, cells, supplies, corner and mismatch seed that sign-off hands to the command."""
    folder, header, cells, vdd, vddd = st.signoff_setting(bench, ("VDD", "VDDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    if not seed.isdigit():
        raise st.SimulationError(f"SIGNOFF_SEED is '{seed}'")
    seed = int(seed)
    return folder, header, cells, vdd, vddd, corner, seed


def without_temp(header):
    return re.sub(r"(?im)^\.temp\b.*$", "", header)


def ladder_nodes(cells):
    """Top and segment nodes of the output-side ladder R2b, s4 down to s0, as the netlist names them: flattened in
    the extracted core, hierarchical in the schematic."""
    core = re.search(r"(?ims)^\.subckt\s+bgr_core\b.*?^\.ends", cells)
    if not core:
        raise st.SimulationError("the netlist has no bgr_core")
    if re.search(r"\bxr2b_s4\b", core[0]):
        return [f"xcore.xr2b_s{bit}" for bit in range(BITS - 1, -1, -1)]
    return [f"xcore.xr2b.s{bit}" for bit in range(BITS - 1, -1, -1)]


# CORE DECK

def closed_at(temp):
    return any(abs(temp - closed) < 1e-6 for closed in CLOSED_TEMPS + (ROOM + TWIN,))


def code_sources(vdd):
    """The code is the swept source plus 31 at the closed points, which a B-source finds from the temperature."""
    selector = " + ".join(f"(abs(temper - ({temp:g})) < 1e-4)" for temp in CLOSED_TEMPS + (ROOM + TWIN,))
    lines = ["vsweep sweep 0 0", f"bcode code 0 v = v(sweep) + {TOP_CODE} * ({selector})"]
    for bit in range(BITS):
        lines.append(f"bc{bit} c{bit} 0 v = {vdd} * (floor((v(code) + 0.5) / {2 ** bit}) - "
                     f"2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    return "\n".join(lines)


def core_deck(title, header, cells, vdd, extra=""):
    """The core at the fit points, its heater leg into a source at the heater's input level."""
    nodes = ["v(vref)", "v(ptat)", "v(tap)", "v(code)"] + [f"v({node})" for node in ladder_nodes(cells)]
    vectors = " ".join(nodes + ["i(vleg)"])
    start, stop, step = SWEEP
    body = f"""
vdd vdd 0 {vdd}
{code_sources(vdd)}
xcore vdd 0 vref tap ptat vdd vdd leg c0 c1 c2 c3 c4 amp amp bgr_core
cload vref 0 {VREF_LOAD}
vleg leg 0 {HEATER_INPUT}
* KLU, as in the core's operating-point deck, since Sparse met a singular matrix on the long rppd chains.
* KLU alone failed the 27 C point at ss_cold, and the 1e15 ohm shunt mends it. At the sign-off's reltol a
* point after a code change settled up to 16 uV off, so the fit tightens it.
.option klu rshunt=1e15 reltol=1e-6
.control
set wr_vecnames
set wr_singlescale
dc temp {start:g} {stop:g} {step:g}
wrdata sweep.txt {vectors}
dc temp {ROOM:g} {ROOM + TWIN:g} {TWIN:g}
wrdata room.txt {vectors}
{extra}
.endc
.end
"""
    return "\n".join([title, without_temp(header), cells, body])


def read_table(path):
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale, as dicts by lower-case vector name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise st.SimulationError(f"{path} has no data")
    names = [name.lower() for name in lines[0]]
    rows = []
    for words in lines[1:]:
        if len(words) != len(names) or not all(re.fullmatch(st.NUMBER, word) for word in words):
            raise st.SimulationError(f"{path}: garbled row '{' '.join(words)}'")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise st.SimulationError(f"{path}: a value is not finite")
        rows.append(dict(zip(names, values)))
    return rows


# LADDER AND CORE LAW

def ladder_point(row, nodes):
    """One operating point as the fit uses it: temperature, code, VREF, VBE at ptat, R2 over its fixed part, each
    segment over the fixed part (bit 0 first), the tap ratio and the heater leg's current."""
    ptat = row["v(ptat)"]
    levels = [row[f"v({node})"] for node in nodes] + [0.0]     # s4 .. s0, then the ladder's bottom
    fixed = ptat - levels[0]
    if not fixed > 0:
        raise st.SimulationError(f"no current in the ladder at {row}")
    segments = [(levels[BITS - 1 - bit] - levels[BITS - bit]) / fixed for bit in range(BITS)]
    return {"temp": row["temp-sweep"], "code": int(round(row["v(code)"])), "vref": row["v(vref)"], "ptat": ptat,
            "ratio": ptat / fixed, "segments": segments, "tap": 1 - row["v(tap)"] / row["v(vref)"],
            "leg": row["i(vleg)"]}


def check_points(points):
    """Every point at its planned code, and the core at its working point."""
    for point in points:
        planned = TOP_CODE if closed_at(point["temp"]) else 0
        if point["code"] != planned:
            raise st.SimulationError(f"code {point['code']} at {point['temp']:g} C, {planned} planned")
        if not VREF_WINDOW[0] < point["vref"] < VREF_WINDOW[1]:
            raise st.SimulationError(f"VREF {point['vref']:.4f} V at {point['temp']:g} C, code {point['code']}: "
                                     "the core is not at its working point")
        if not point["leg"] > 0:
            raise st.SimulationError(f"no current in the heater leg at {point['temp']:g} C")


def quadratic(temps, values):
    """Least-squares a + b t + c t^2 through at least three points, as a function."""
    if len(temps) < 3:
        raise st.SimulationError(f"{len(temps)} points cannot fix a quadratic")
    center = sum(temps) / len(temps)
    shifted = [temp - center for temp in temps]
    sums = [sum(value ** power for value in shifted) for power in range(5)]
    moments = [sum(value * x ** power for value, x in zip(values, shifted)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    a, b, c = solve3(matrix, moments)
    return lambda temp: a + b * (temp - center) + c * (temp - center) ** 2


def solve3(matrix, right):
    """Gaussian elimination with partial pivoting for three equations."""
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise st.SimulationError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, 3):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [value - factor * lead for value, lead in zip(rows[row], rows[column])]
    result = [0.0] * 3
    for row in range(2, -1, -1):
        result[row] = (rows[row][3] - sum(rows[row][k] * result[k] for k in range(row + 1, 3))) / rows[row][row]
    return result


def core_parameters(points, heater_gain, vdd):
    """The model's core at each fit temperature: level and gain of VREF = level + gain / ratio, each segment open
    and closed over the ladder's fixed part, and the heater power at code 0, which is VDD times the heater's
    current gain times the leg's current.

    The gain is K times VBE at ptat, with K (three times R3 over the fixed part, times the mirror) from the pair at
    27 C, where both codes were taken."""
    by_code = {0: [p for p in points if p["code"] == 0], TOP_CODE: [p for p in points if p["code"] == TOP_CODE]}
    room = [p for p in points if abs(p["temp"] - ROOM) < 1e-6 and p["code"] == 0]
    twin = [p for p in points if abs(p["temp"] - ROOM - TWIN) < 1e-6 and p["code"] == TOP_CODE]
    if len(room) != 1 or len(twin) != 1:
        raise st.SimulationError("the 27 C pair is missing")
    room, twin = room[0], twin[0]
    k = (twin["vref"] - room["vref"]) / (twin["ptat"] / twin["ratio"] - room["ptat"] / room["ratio"])

    segment_fit = {}
    for code, name in ((0, "open"), (TOP_CODE, "closed")):
        temps = [p["temp"] for p in by_code[code]]
        for bit in range(BITS):
            segment_fit[name, bit] = quadratic(temps, [p["segments"][bit] for p in by_code[code]])

    table = {"fit_temp_c": list(FIT_TEMPS), "level_v": [], "gain_v": [], "heater_w": []}
    for name in ("open", "closed"):
        for bit in range(BITS):
            table[f"{name}_{bit}"] = [segment_fit[name, bit](temp) for temp in FIT_TEMPS]
    for index, temp in enumerate(FIT_TEMPS):
        found = [p for p in points if abs(p["temp"] - temp) < 1e-6]
        if len(found) != 1:
            raise st.SimulationError(f"no single point at {temp:g} C")
        point = found[0]
        gain = k * point["ptat"]
        level = point["vref"] - gain / point["ratio"]
        open_ratio = 1 + sum(table[f"open_{bit}"][index] for bit in range(BITS))
        table["level_v"].append(level)
        table["gain_v"].append(gain)
        leg_at_zero = point["leg"] * (level + gain / open_ratio) / point["vref"]
        table["heater_w"].append(vdd * heater_gain * leg_at_zero)
    return table, room["tap"]


ROW_ORDER = (["fit_temp_c", "level_v", "gain_v"] + [f"open_{bit}" for bit in range(BITS)]
             + [f"closed_{bit}" for bit in range(BITS)] + ["heater_w"])
SCALARS = ("tap_ratio", "cap_tc1", "cap_tc2", "cap_tnom_c", "offset_v", "droop_v_per_s", "noise_v")


def parameter_text(table, scalars):
    """The model's parameter file, in the order in which the model reads it."""
    lines = []
    for name in ROW_ORDER:
        values = table[name]
        if len(values) != len(FIT_TEMPS) or not all(math.isfinite(value) for value in values):
            raise st.SimulationError(f"parameter {name} is incomplete: {values}")
        lines.append(name + " " + " ".join(f"{value:.12e}" for value in values))
    for name in SCALARS:
        if not math.isfinite(scalars[name]):
            raise st.SimulationError(f"parameter {name} is not finite")
        lines.append(f"{name} {scalars[name]:.12e}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def core_run(folder, header, cells, vdd, extra=""):
    """Fit points of the core at the run's seed, from one ngspice run."""
    deck = folder / "core.sp"
    deck.write_text(core_deck("kelvin-crest core at the model's fit points", header, cells, vdd, extra))
    st.run(deck, folder, minutes=10)
    nodes = ladder_nodes(cells)
    points = [ladder_point(row, nodes) for name in ("sweep.txt", "room.txt")
              for row in read_table(folder / name)]
    check_points(points)
    return points


# DETECTOR DECK

def without_core(cells):
    """The cells less the core and its ladders, which the detector deck does not use."""
    for name in ("bgr_core", "trim_ladder"):
        cells = re.sub(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*$", "", cells)
    return cells


def detector_deck(header, cells, vdd, vddd, live, tap_ratio, leg, step=DETECTOR_STEP):
    tap = live * (1 - tap_ratio)
    return f"""kelvin-crest slope detector and heater for the model
{without_temp(header)}.temp {DETECTOR_TEMP:g}
{without_core(cells)}
.csparam vdd_c = {{vdd}}
vsup vbench 0 {{vdd}}
vdet vdd_det 0 {{vdd}}
vlog vdd_log 0 {{vddd}}

* CORE STAND-IN
* vref and its tap from sources behind 800k, above the core's 321k output resistance
vlive live 0 {live:.9f}
rref live vref 800k
cref vref 0 {VREF_LOAD}
vtap tap_src 0 {tap:.9f}
rtap tap_src vref_tap 800k
ctap vref_tap 0 0.5p
iref pref 0 2u
xmref pref pref vbench vbench sg13_hv_pmos w=4u l=2u
xmdet ib_det pref vbench vbench sg13_hv_pmos w=2u l=2u

* CONTROLS
* AZ ends and COMPARE starts at one clock edge, 5 ns edges behind 1k.
vdeten den 0 {{vdd}}
vtrk trk 0 0
vaz azs 0 pwl(0 {{vdd}} {COMPARE_AT:g} {{vdd}} {COMPARE_AT + 5e-9:g} 0)
vcmp cmps 0 pwl(0 0 {COMPARE_AT:g} 0 {COMPARE_AT + 5e-9:g} {{vdd}})
rdeten den det_en 1k
rtrkbot trk trk_bot 1k
rtrktop trk trk_top 1k
raz azs az 1k
rcmp cmps cmp 1k

* DEVICE UNDER TEST
xdet vdd_det 0 vref vref_tap ib_det det_en trk_top trk_bot az cmp slope_n hold slope_detector
xmlp slope vdd_out vdd_log vdd_log sg13_hv_pmos w=1u l=0.45u
xmln slope vdd_out 0 0 sg13_hv_nmos w=0.5u l=0.45u
vout slope_n vdd_out 0

* STORAGE LEAKS
* 100 Gohm from each storage node to vcm gives the small-signal point in COMPARE a DC path. Over one
* COMPARE they move nothing, with a time constant of 30 ms on 0.3 pF.
rleak_g2a xdet.g2a xdet.vcm 100g
rleak_g2b xdet.g2b xdet.vcm 100g
rleak_g3a xdet.g3a xdet.vcm 100g
rleak_g3b xdet.g3b xdet.vcm 100g
rleak_lp xdet.lp xdet.vcm 100g
rleak_ln xdet.ln xdet.vcm 100g

* HEATER
* fed with the core's heater leg current, its one-shot node held low as in HEAT
vheat vdd_heat 0 {{vdd}}
iheat_bias vdd_heat heat_bias {leg:.6e}
xheat vdd_heat 0 vdd_heat vdd_heat vdd_heat heat_bias heater_driver
vstale xheat.xloop.stale 0 0

* HOLD PROBE
* The held sample is set through a switch that opens before AZ ends. In the leakage point the switch stays
* closed and the floating tap node is held at the cold tap. The hold node's leakage is the drop across the
* switch's 1 Gohm.
vheld held 0 {tap:.9f}
shold held hold hold_on 0 probe_switch
vhold_on hold_on 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 1e-9:g} 0)
vtapf tapf_src 0 {tap:.9f}
stapf tapf_src xdet.tapf tapf_on 0 force_switch
vtapf_on tapf_on 0 1
.model probe_switch sw vt=0.5 vh=0 ron={PROBE_OHM:g} roff=1e18
.model force_switch sw vt=0.5 vh=0 ron=1 roff=1e18

.control
let half = vdd_c / 2

* HOLD LEAKAGE, detector off as in HEAT
alter vdeten dc = 0
alter @vaz[pwl] = [ 0 0 1 0 ]
alter @vcmp[pwl] = [ 0 0 1 0 ]
alter vheld dc = {live:.9f}
op
let leak_a = (v(held) - v(hold)) / {PROBE_OHM:g}
let hold_f = @c.xdet.xch.c1[capacitance]
let heater_a = -i(vheat)
echo leak_a = $&leak_a
echo heater_a = $&heater_a
echo hold_f = $&hold_f

* OFFSET AFTER AZ
* held and live equal, the run stopped at the strobe
alter vdeten dc = $&vdd_c
alter @vaz[pwl] = [ 0 $&vdd_c {COMPARE_AT:g} $&vdd_c {COMPARE_AT + 5e-9:g} 0 ]
alter @vcmp[pwl] = [ 0 0 {COMPARE_AT:g} 0 {COMPARE_AT + 5e-9:g} $&vdd_c ]
alter vtapf_on dc = 0
alter vheld dc = {tap:.9f}
stop when v(xdet.strobe_b) < $&half
tran {step:g} {DETECTOR_STOP:g} 0 {step:g}
delete all
let reading = v(xdet.lp) - v(xdet.ln)
meas tran strobe_s when v(xdet.strobe_b)=$&half fall=1 from={COMPARE_AT:g}
let read_at = strobe_s - {READ_LEAD:g}
meas tran reading_v find reading at=$&read_at

* PREAMP GAIN
* small signal in COMPARE, the live side driven and the hold node held by its probe
alter @vaz[pwl] = [ 0 0 1 0 ]
alter @vcmp[pwl] = [ 0 $&vdd_c 1 $&vdd_c ]
alter @vhold_on[pwl] = [ 0 1 1 1 ]
alter vtap ac = 1
ac lin 1 {GAIN_AT:g} {GAIN_AT:g}
let preamp_gain = real((v(xdet.lp) - v(xdet.ln)) / (v(xdet.tapf) - v(hold)))
echo preamp_gain = $&preamp_gain
.endc
.end
"""


def detector_offset(reading, gain):
    """Offset to add to live minus held: the preamp's reading with the two equal over its gain from live minus
    held to the reading."""
    if not math.isfinite(reading) or abs(reading) > DETECTOR_LINEAR:
        raise st.SimulationError(f"the preamp reads {reading} V at the strobe, outside its linear range")
    if not DETECTOR_GAIN[0] < abs(gain) < DETECTOR_GAIN[1]:
        raise st.SimulationError(f"the preamp's gain is {gain:.1f} V/V")
    return reading / gain


def detector_run(folder, header, cells, vdd, vddd, live, tap_ratio, leg):
    """Offset after AZ (V, added to live minus held), droop rate of the held sample (V/s) and the heater's current
    over its bias current."""
    deck = folder / "detector.sp"
    deck.write_text(detector_deck(header, cells, vdd, vddd, live, tap_ratio, leg))
    # With the earlier strobe chain of four slow inverters, about one sample in 25 stopped on a time step as its
    # last slow inverter switched, after a 10 ns step. Such a run is repeated with 2 ns steps, which every such
    # sample passed with the same reading within 0.1 mV; a failure of the repeat stands.
    try:
        text = st.run(deck, folder, minutes=10)
    except st.SimulationError as error:
        if "imestep too small" not in str(error):
            raise
        print(f"detector run repeated with {FINE_STEP * 1e9:g} ns steps after a time-step failure, see {deck}",
              file=sys.stderr, flush=True)
        deck = folder / "detector_fine.sp"
        deck.write_text(detector_deck(header, cells, vdd, vddd, live, tap_ratio, leg, FINE_STEP))
        text = st.run(deck, folder, minutes=10)
    found = st.values(text)
    missing = [name for name in ("leak_a", "hold_f", "heater_a", "strobe_s", "reading_v", "preamp_gain")
               if name not in found]
    if missing:
        raise st.SimulationError(f"{deck}: no {', '.join(missing)}")
    if not 1e-12 < found["hold_f"] < 1e-10:
        raise st.SimulationError(f"C_H reads {found['hold_f']} F")
    if not found["heater_a"] > 0:
        raise st.SimulationError(f"the heater draws {found['heater_a']} A")
    return (detector_offset(found["reading_v"], found["preamp_gain"]), found["leak_a"] / found["hold_f"],
            found["heater_a"] / leg)


# HARNESS

def harness_digest():
    digest = hashlib.sha256()
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    digest.update(version.stdout.encode() + " ".join(VERILATOR_FLAGS).encode())
    for name in HARNESS:
        digest.update(name.encode() + (ROOT / name).read_bytes())
    return digest.hexdigest()[:16]


def harness():
    """The Verilated model and controller, built once for its sources and kept under build/verilated. Parallel
    runs wait on a lock, and a build goes to its own folder and is renamed into place when complete."""
    digest = harness_digest()
    base = ROOT / "build" / "verilated"
    binary = base / digest / "model_search"
    if binary.exists():
        return binary
    base.mkdir(parents=True, exist_ok=True)
    with open(base / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.exists():
            return binary
        building = base / f"{digest}.{os.getpid()}"
        command = (["verilator"] + VERILATOR_FLAGS + ["--Mdir", str(building), "-o", "model_search"]
                   + [str(ROOT / name) for name in HARNESS])
        done = subprocess.run(command, capture_output=True, text=True, cwd=base)
        (base / f"{digest}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not (building / "model_search").exists():
            raise st.SimulationError(f"the model harness did not build, see {base / digest}.log")
        os.rename(building, base / digest)
    return binary


def run_harness(binary, arguments, log):
    done = subprocess.run([str(binary)] + arguments, capture_output=True, text=True, timeout=600)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise st.SimulationError(f"the model stopped: {done.stderr.strip()[-300:]} (see {log})")
    return st.values(done.stdout)


# BOX TC

def box_grid(found, low=BOX[0], high=BOX[1]):
    """[(temp, VREF)] from the harness's vref_box_N lines, one a degree from low to high."""
    count = int(round(high - low)) + 1
    missing = [index for index in range(count) if f"vref_box_{index}" not in found]
    if missing:
        raise st.SimulationError(f"the box has no VREF at {len(missing)} temperatures")
    return [(low + index, found[f"vref_box_{index}"]) for index in range(count)]


def box_tc_ppm(grid, nominal_temp=ROOM):
    """(max - min) / (VREF at nominal_temp * span) in ppm/C over the grid's temperatures."""
    temps = [temp for temp, _ in grid]
    values = [value for _, value in grid]
    if len(grid) < 2 or not all(math.isfinite(value) for value in values):
        raise st.SimulationError("the box has too few or unfinished points")
    nominal = [value for temp, value in grid if abs(temp - nominal_temp) < 1e-9]
    if len(nominal) != 1 or not nominal[0] > 0:
        raise st.SimulationError(f"the box has no VREF at {nominal_temp} C")
    return (max(values) - min(values)) / (nominal[0] * (max(temps) - min(temps))) * 1e6


def worst(results, key):
    """The result whose key is largest."""
    if not results:
        raise st.SimulationError("no results to pick from")
    return max(results, key=lambda result: result[key])


def range_failure(code, slope):
    """DONE at code 0 with SLOPE 0, or at code 31 with SLOPE 1: the flip lies outside the trim range."""
    return (code == 0 and slope == 0) or (code == TOP_CODE and slope == 1)


# SAMPLE

def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def log(stage, since):
    print(f"{stage}: {cpu_seconds() - since:.2f} s of CPU", file=sys.stderr, flush=True)
    return cpu_seconds()


def noise_sigma(corner):
    if corner not in ONE_COMPARE_V:
        raise st.SimulationError(f"no one-compare sigma recorded for corner '{corner}'")
    return ONE_COMPARE_V[corner]


def main():
    folder, header, cells, vdd, vddd, corner, seed = setting("model")
    started = cpu_seconds()
    binary = harness()
    build_cpu = cpu_seconds() - started

    mark = cpu_seconds()
    points = core_run(folder, header, cells, vdd)
    mark = log("core", mark)
    room = [p for p in points if abs(p["temp"] - ROOM) < 1e-6][0]
    offset, droop, heater_gain = detector_run(folder, header, cells, vdd, vddd, room["vref"], room["tap"],
                                              room["leg"])
    mark = log("detector and heater", mark)
    table, tap_ratio = core_parameters(points, heater_gain, vdd)
    tc1, tc2, tnom = st.cmim_tc()
    scalars = {"tap_ratio": tap_ratio, "cap_tc1": tc1, "cap_tc2": tc2, "cap_tnom_c": tnom, "offset_v": offset,
               "droop_v_per_s": droop, "noise_v": noise_sigma(corner)}
    parameters = folder / "model_parameters.txt"
    parameters.write_text(parameter_text(table, scalars))

    results = []
    for index, ambient in enumerate(AMBIENTS):
        tag = f"{ambient:g}"
        found = run_harness(binary, [f"+parameters={parameters}", f"+ambient={ambient}",
                                     f"+seed={2 * seed + index + 1}"], folder / f"search_{tag}.log")
        for name in ("landed_code", "landed_slope", "compares", "vref27_untrimmed_v", "vref27_trimmed_v"):
            if name not in found:
                raise st.SimulationError(f"the search at {tag} C printed no {name}")
        results.append({"ambient": tag, "box": box_tc_ppm(box_grid(found)), "code": int(found["landed_code"]),
                        "slope": int(found["landed_slope"]), "compares": int(found["compares"]),
                        "untrimmed": found["vref27_untrimmed_v"], "trimmed": found["vref27_trimmed_v"]})
        mark = log(f"search at {tag} C", mark)

    worst_result = worst(results, "box")
    for result in results:
        print(f"box_tc_{result['ambient']}_ppm = {result['box']:.4f}")
        print(f"landed_code_{result['ambient']} = {result['code']}")
        print(f"landed_slope_{result['ambient']} = {result['slope']}")
        print(f"compares_{result['ambient']} = {result['compares']}")
    print(f"box_tc_ppm = {worst_result['box']:.4f}")
    print(f"landed_code_low = {min(result['code'] for result in results)}")
    print(f"landed_code_high = {max(result['code'] for result in results)}")
    print(f"range_failures = {sum(range_failure(result['code'], result['slope']) for result in results)}")
    print(f"vref27_untrimmed_v = {results[0]['untrimmed']:.6f}")
    print(f"vref27_trimmed_v = {worst_result['trimmed']:.6f}")
    print(f"offset_uv = {offset * 1e6:.3f}")
    print(f"droop_uv = {droop * T_HOLD * 1e6:.4f}")
    print(f"heater_w = {vdd * heater_gain * room['leg']:.5f}")
    print(f"tap_ppm = {tap_ratio * 1e6:.2f}")
    print(f"noise_uv = {noise_sigma(corner) * 1e6:.1f}")
    print(f"build_cpu_s = {build_cpu:.2f}")
    print(f"cpu_s = {cpu_seconds() - started - build_cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (st.SimulationError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
