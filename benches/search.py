import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import spicetools as st

ROOT = st.ROOT
CELLS = ["bgr_core", "trim_ladder", "slope_detector", "heater_driver", "test_mux", "por", "level_up", "level_down"]

# SEQUENCE, in 1 MHz clock cycles
TRACK, HOLD, SETTLE, AZ, COMPARE = 256, 2, 32, 64, 1
T_WAIT = 80e-3                  # heat and cool time at WAIT = 00
HEAT_TAIL = 50                  # cycles of HEAT simulated at each end
PHASE = {"idle": 0, "cool": 1, "track": 2, "hold": 3, "heat": 4, "settle": 5, "az": 6, "compare": 7}
HOT_STEP = 30.0                 # K, the reference sweep's step
VREF_LOAD = "20p"

PINS = ["lad0", "lad1", "lad2", "lad3", "lad4", "heat_on", "heat_alive", "det_en", "trk_top", "trk_bot",
        "az", "cmp", "sel_vref", "sel_hold", "sel_ptat"]


# SETTING

def setting():
    """Header, cells and corner that sign-off hands to the command."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd, vddd, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VDDD", "TEMP"))
    except KeyError as missing:
        raise st.SimulationError(f"{missing} is not set: run this bench through signoff (make search)") from None
    return folder, header, cells, vdd, vddd, temp


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def at_temperature(header, temp):
    return re.sub(r"(?im)^\.temp\b.*$", "", header) + f".temp {temp:.4f}\n"


# BENCH AROUND THE MACRO

def frame(vdd, vddd):
    """Supplies, the macro, its VREF load and the tester's TEST load."""
    return f"""
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.2
vdigital vddd 0 {vddd}
xdut vdd 0 vddd en_pin lad0 lad1 lad2 lad3 lad4 heat_on heat_alive det_en trk_top trk_bot az cmp
+ tm_pin sel_vref sel_hold sel_ptat slope_d por_n_d vref test kelvin_crest
cload vref 0 {VREF_LOAD}
rtester test 0 10meg
ctester test 0 10p
* static pins through cell buffers
ven_src en_src 0 {vddd}
xbuf_en en_pin en_src vddd 0 sg13g2_buf_1
vtm_src tm_src 0 0
xbuf_tm tm_pin tm_src vddd 0 sg13g2_buf_1
"""


def controller(vvp):
    """The controller in d_cosim, its outputs through bridges and cell buffers into the macro's pins."""
    outputs = " ".join(f"d_{pin}" for pin in ["lad4", "lad3", "lad2", "lad1", "lad0"] + PINS[5:])
    bridged = " ".join(f"b_{pin}" for pin in ["lad4", "lad3", "lad2", "lad1", "lad0"] + PINS[5:])
    buffers = "\n".join(f"xbuf_{pin} {pin} b_{pin} vddd 0 sg13g2_buf_1" for pin in PINS)
    return f"""
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180
vhigh pin_high 0 1.2
vlow pin_low 0 0
apins [pin_high pin_low] [one zero] logic_in
.model logic_in adc_bridge in_low=0.4 in_high=0.8
aback [por_n_d slope_d] [por_digital slope_digital] logic_in
actrl [clk por_digital one zero zero zero zero zero zero zero zero zero zero slope_digital]
+ [code4 code3 code2 code1 code0 slope done {outputs} phase3 phase2 phase1 phase0] trim_ctrl
.model trim_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]
adac [{outputs}] [{bridged}] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n
{buffers}
"""


# CONTROLLER STATE

def read_state(path):
    state = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"-?\d+", words[1]):
            raise st.SimulationError(f"{path}: unreadable line '{line}'")
        state[words[0]] = int(words[1])
    if "phase" not in state:
        raise st.SimulationError(f"{path} has no phase")
    return state


def write_state(path, state):
    Path(path).write_text("".join(f"{name} {value}\n" for name, value in state.items()))


# RUNS

def transient(folder, name, header, cells, vdd, vddd, temp, vvp, state, stop_us, ics, probes):
    """One segment of a step: write the deck and the controller state, run, return the measures."""
    run = folder / name
    run.mkdir(exist_ok=True)
    write_spiceinit(run)
    link = run / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    write_state(run / "ctrl_state.in", state)
    (run / "out").unlink(missing_ok=True)
    measures = "\n".join(f".meas tran {key} find v({node}) at={stop_us}u" for key, node in probes.items())
    deck = "\n".join([
        f"kelvin-crest search segment {name}",
        at_temperature(header, temp), cells,
        f'.include "{ROOT}/analog/kelvin_crest.spice"',
        frame(vdd, vddd), controller("./ctrl.vvp"),
        "".join(f".ic v({node})={volts:.9f}\n" for node, volts in ics.items()),
        measures,
        f".meas tran heater_w avg par('-v(vdd_pin)*i(vsupply)') from={stop_us - 15}u to={stop_us}u",
        ".save v(vref) v(vdd_pin) i(vsupply) " + " ".join(f"v({node})" for node in probes.values()),
        f".tran 0.1u {stop_us}u 0 0.5u",
        ".end", ""])
    (run / "segment.sp").write_text(deck)
    text = st.run(run / "segment.sp", run)
    found = st.values(text)
    missing = [key for key in probes if key.lower() not in found]
    if missing:
        raise st.SimulationError(f"{run}: no value for {missing[0]}")
    return found, read_state(run / "ctrl_state.out")


def reference(folder, header, cells, vdd, vddd, ambient):
    """VREF at ambient and ambient + 30 K for every code, from operating points of the same macro."""
    run = folder / "reference"
    run.mkdir(exist_ok=True)
    write_spiceinit(run)
    drives = "\n".join(f"vsrc_{pin} src_{pin} 0 {{{vddd}*b{index}}}\nxbuf_{pin} {pin} src_{pin} vddd 0 sg13g2_buf_1"
                       for index, pin in enumerate(PINS[:5]))
    idle = "\n".join(f"vsrc_{pin} src_{pin} 0 0\nxbuf_{pin} {pin} src_{pin} vddd 0 sg13g2_buf_1" for pin in PINS[5:])
    loop = []
    for code in range(32):
        loop += [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5)] + ["reset"]
        for tag, temp in (("cold", ambient), ("hot", ambient + HOT_STEP)):
            loop += [f"set temp = {temp:.4f}", "op", f"echo vref_{code}_{tag} = $&v(vref)"]
    deck = "\n".join([
        "kelvin-crest reference sweep of VREF against code and temperature",
        at_temperature(header, ambient), cells,
        f'.include "{ROOT}/analog/kelvin_crest.spice"',
        frame(vdd, vddd),
        ".param " + " ".join(f"b{bit}=0" for bit in range(5)),
        drives, idle,
        ".control", *loop, ".endc", ".end", ""])
    (run / "reference.sp").write_text(deck)
    found = st.values(st.run(run / "reference.sp", run))
    deltas, levels = {}, {}
    for code in range(32):
        cold, hot = found.get(f"vref_{code}_cold"), found.get(f"vref_{code}_hot")
        if cold is None or hot is None:
            raise st.SimulationError(f"the reference sweep has no VREF for code {code}")
        deltas[code], levels[code] = hot - cold, cold
    return deltas, levels


def hold_nodes(cells):
    """Both plates of every MIM capacitor in the macro, as the bench names them."""
    text = cells + (ROOT / "analog" / "kelvin_crest.spice").read_text()
    circuits = st.subcircuits(text)
    ports = circuits["kelvin_crest"][0]
    top = {"vdd": "vdd", "vss": "0", "vddd": "vddd", "vref": "vref", "test": "test"}
    nodes = [top.get(port, port) for port in ports]
    return st.device_nodes(circuits, "kelvin_crest", "xdut", nodes, "cap_cmim")


def search(folder, header, cells, vdd, vddd, ambient, vvp, log):
    capacitors = hold_nodes(cells)
    probes = {}
    for index, (_, plates) in enumerate(capacitors):
        for side, node in zip("pm", plates):
            if node != "0":
                probes[f"cap{index}{side}"] = node
    probes["vref_end"] = "vref"
    tc = st.cmim_tc()

    state = {"phase": PHASE["track"], "count": TRACK - 1, "search_code": 0, "busy": 1}
    rise, steps, power = 0.0, 0, []
    while True:
        steps += 1
        code = state.get("search_code", 0)
        cold = ambient + rise
        start = time.time()
        found, after = transient(folder, f"step{steps:02d}_cool", header, cells, vdd, vddd, cold, vvp, state,
                                 TRACK + HOLD + HEAT_TAIL, {}, probes)
        if after["phase"] != PHASE["heat"]:
            raise st.SimulationError(f"step {steps}: the cool segment ended in phase {after['phase']}, not HEAT")
        power.append(found["heater_w"])
        rise = st.heat(rise, found["heater_w"], T_WAIT)
        hot = ambient + rise
        ratio = st.cmim_ratio(cold, hot, tc)
        ics = {"vref": found["vref_end"]}
        for index, (_, plates) in enumerate(capacitors):
            plus = found[f"cap{index}p"]
            minus = found.get(f"cap{index}m", 0.0)
            ics[plates[0]] = minus + ratio * (plus - minus)
            if plates[1] != "0":
                ics[plates[1]] = minus
        after["count"] = HEAT_TAIL - 1
        found, after = transient(folder, f"step{steps:02d}_hot", header, cells, vdd, vddd, hot, vvp, after,
                                 HEAT_TAIL + SETTLE + AZ + COMPARE + 4, ics, {"vref_end": "vref"})
        log(f"step {steps}: code {code}, {cold:.2f} to {hot:.2f} C, heater {power[-1] * 1e3:.1f} mW, "
            f"slope {after.get('slope')}, done {after.get('done')}, {time.time() - start:.0f} s")
        if after.get("done"):
            return after, steps, power
        if after["phase"] != PHASE["cool"] or steps >= 32:
            raise st.SimulationError(f"step {steps}: the controller went to phase {after['phase']}, neither COOL nor done")
        rise = st.cool(rise, T_WAIT + (SETTLE + AZ + COMPARE + TRACK) * 1e-6)
        after["phase"], after["count"] = PHASE["track"], TRACK - 1
        state = after


def build_controller(folder):
    vvp = ROOT / "build" / "cosim" / "trim_ctrl_cosim.vvp"
    done = subprocess.run(["bash", str(ROOT / "tb" / "cosim" / "build.sh")], capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise st.SimulationError(f"the controller did not build: {done.stderr.strip()[:300]}")
    return vvp


def main():
    parser = argparse.ArgumentParser(description="closed-loop self-trim search on transistors")
    parser.parse_args()
    folder, header, cells, vdd, vddd, temp = setting()
    ambient = st.trim_ambient(temp)
    vvp = build_controller(folder)
    started = time.time()

    def log(line):
        print(line, file=sys.stderr, flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(reference, folder, header, cells, vdd, vddd, ambient)
        final, steps, power = search(folder, header, cells, vdd, vddd, ambient, vvp, log)
        deltas, levels = sweep.result()

    flip = st.flip_code(deltas)
    landed = final["code"]
    for code in range(32):
        log(f"code {code:2d}: VREF {levels[code]:.6f} V, change over the heat step {deltas[code] * 1e6:+8.1f} uV")
    print(f"reference_code = {flip if flip is not None else 32}")
    print(f"landed_code = {landed}")
    print(f"landed_slope = {final.get('slope')}")
    print(f"code_error = {landed - (flip if flip is not None else 32)}")
    print(f"heater_w = {sum(power) / len(power):.6f}")
    print(f"steps = {steps}")
    print(f"ambient_c = {ambient}")
    print(f"search_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except st.SimulationError as error:
        print(f"search failed: {error}", file=sys.stderr)
        sys.exit(1)
