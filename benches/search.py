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

# SEQUENCE, in 1 MHz clock cycles
TRACK, HOLD, SETTLE, AZ, COMPARE, DECIDE = 256, 2, 32, 64, 1, 2
T_WAIT = 80e-3                  # heat and cool time at WAIT = 00
TRACK_TAIL = 3                  # cycles of TRACK simulated after the tracking operating point
HEAT_START = 9                  # cycles of HEAT in the cool segment: the heater's ramp, its power at the end
HEAT_END = 8                    # cycles of HEAT in the hot segment, which starts where the cool one ended
WORKERS = 4                     # ngspice runs at once: the reference sweep's two, then cool and hot segments
LOOKAHEAD = 3                   # cool segments run ahead of the last decided step
PHASE = {"idle": 0, "cool": 1, "track": 2, "hold": 3, "heat": 4, "settle": 5, "az": 6, "compare": 7, "decide": 8}
HOT_STEP = 30.0                 # K, the reference sweep's step
POWER_UPS = ((50, 5), (120, 5), (120, 1), (300, 1))   # us, VDD ramp and largest step of a power-up, in order
SEGMENT_STEPS = (0.5, 0.2, 0.1)                # us, largest step of a segment, in the order tried
SETTLE_TIME = 500               # us from power-up to the reference sweep's first code
SETTLED_AFTER = 400             # us from the end of the ramp to a settled point: over 20 time constants of the hold node
CODE_TIME = 250                 # us a code in the reference sweep: VREF settles to 0.1 uV of a code step
SUPPLIES = ("0", "vdd", "vddd")
CARRIED = "xdut.xdet."              # MIM capacitors whose charge crosses the temperature split; the others are driven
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

def frame(vdd, vddd, ramp=0):
    """Supplies, the macro, its VREF load and the tester's TEST load. With ramp (us), VDD rises from 0."""
    supply = f"pwl 0 0 {ramp}u {vdd}" if ramp else f"{vdd}"
    return f"""
vsupply vdd_pin 0 {supply}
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


def controller(vvp, levels):
    """The controller in d_cosim, its outputs through bridges and cell buffers into the macro's pins.

    d_cosim drives its outputs low until its first event, so the operating point and the first nanoseconds would see
    every control low. Each pin is therefore held at its loaded level for the first microsecond, before the first
    clock edge can change any output, and the controller's own output takes over from then on."""
    order = ["lad4", "lad3", "lad2", "lad1", "lad0"] + PINS[5:]
    outputs = " ".join(f"d_{pin}" for pin in order)
    handover = "\n".join(f"alive_{pin} [d_{pin} go] live_{pin} handover_and\n"
                         f"aheld_{pin} [{'one' if levels[pin] else 'zero'} ~go] held_{pin} handover_and\n"
                         f"apin_{pin} [live_{pin} held_{pin}] e_{pin} handover_or" for pin in order)
    bridged = " ".join(f"e_{pin}" for pin in order)
    analog = " ".join(f"b_{pin}" for pin in order)
    buffers = "\n".join(f"xbuf_{pin} {pin} b_{pin} vddd 0 sg13g2_buf_1" for pin in PINS)
    return f"""
vclock clock 0 pulse 0 1.2 0.5u 1n 1n 0.499u 1u
aclock [clock] [clk] logic_in
vhigh pin_high 0 1.2
vlow pin_low 0 0
apins [pin_high pin_low] [one zero] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6
aback [por_n_d slope_d] [por_digital slope_digital] logic_in
actrl [clk por_digital one zero zero zero zero zero zero zero zero zero zero slope_digital]
+ [code4 code3 code2 code1 code0 slope done {outputs} phase3 phase2 phase1 phase0] trim_ctrl
.model trim_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]
vgo go_source 0 pwl 0 0 0.99u 0 1u 1.2
ago [go_source] [go] logic_in
{handover}
.model handover_and d_and rise_delay=1n fall_delay=1n
.model handover_or d_or rise_delay=1n fall_delay=1n
adac [{bridged}] [{analog}] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=5n t_fall=5n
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

def pin_levels(bits, high=()):
    """The controller's pins as 0 or 1: the ladder bits, and the named controls high."""
    return dict(zip(PINS[:5], bits)) | {pin: int(pin in high) for pin in PINS[5:]}


def static_pins(levels):
    """The controller's pins held by DC sources through cell buffers."""
    return "\n".join(f"vsrc_{pin} src_{pin} 0 {{vddd*{levels[pin]}}}\nxbuf_{pin} {pin} src_{pin} vddd 0 sg13g2_buf_1"
                     for pin in PINS)


TRACKING = ("det_en", "trk_top", "trk_bot")
HEATING = ("heat_on",)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def deck(title, header, cells, vdd, vddd, temp, body, ramp=0):
    return "\n".join([title, at_temperature(header, temp), cells, f'.include "{ROOT}/analog/kelvin_crest.spice"',
                      frame(vdd, vddd, ramp), body, ".option rshunt=1e15", ".end", ""])


def retried(run, name, text, settings):
    """Run a deck made by text(setting) with the first setting, and with the next ones only where ngspice stops on
    a time step. Each setting changes the time stepping, never the circuit or the stimulus, and every stop is
    kept beside the run. Any other failure, or a stop under the last setting, stands."""
    for index, setting in enumerate(settings):
        (run / name).write_text(text(setting))
        try:
            return st.run(run / name, run)
        except st.SimulationError as error:
            if "imestep too small" not in str(error) or index == len(settings) - 1:
                raise
            (run / f"{name}.stop{index + 1}.log").write_text(str(error) + "\n")


def settled_point(folder, name, header, cells, vdd, vddd, temp, pins):
    """Every node voltage after VDD has ramped up and the macro has settled with the controller's pins held.
    A power-up transient is used in place of an operating point, which the level shifters' and detector's
    latches make unreliable."""
    run = folder / name
    run.mkdir(exist_ok=True)
    write_spiceinit(run)
    (run / "point.txt").unlink(missing_ok=True)
    def text(setting):
        ramp, step = setting
        stop = ramp + SETTLED_AFTER
        body = "\n".join([pins, ".control", f"tran 0.5u {stop}u {stop - 0.02}u {step}u",
                          "set wr_vecnames", "wrdata point.txt all", ".endc"])
        return deck(f"kelvin-crest settled point {name}", header, cells, vdd, vddd, temp, body, ramp)

    retried(run, "point.sp", text, POWER_UPS)
    nodes, _ = st.last_row(run / "point.txt")
    if "vref" not in nodes:
        raise st.SimulationError(f"{run}: the settled point has no vref")
    return nodes


def transient(folder, name, header, cells, vdd, vddd, temp, vvp, state, levels, stop_us, ics):
    """One segment of a step from the given node voltages. Returns every node voltage at its end, the supply
    power there, and the controller's state."""
    run = folder / name
    run.mkdir(exist_ok=True)
    write_spiceinit(run)
    link = run / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    write_state(run / "ctrl_state.in", state)
    for old in ("ctrl_state.out", "end.txt"):
        (run / old).unlink(missing_ok=True)
    # Only the last 20 ns are kept, so that every node can be written at the end.
    initial = "".join(f".ic v({node})={volts:.9f}\n" for node, volts in ics.items() if not node.startswith("src_"))

    def text(step):
        body = "\n".join([controller("./ctrl.vvp", levels), initial, ".control",
                          f"tran 0.1u {stop_us}u {stop_us - 0.02}u {step}u", "set wr_vecnames", "wrdata end.txt all",
                          ".endc"])
        return deck(f"kelvin-crest search segment {name}", header, cells, vdd, vddd, temp, body)

    retried(run, "segment.sp", text, SEGMENT_STEPS)
    nodes, branches = st.last_row(run / "end.txt")
    if "vref" not in nodes or "vsupply#branch" not in branches:
        raise st.SimulationError(f"{run}: the segment's end has no vref or supply current")
    power = -nodes["vdd_pin"] * branches["vsupply#branch"]
    return nodes, power, read_state(run / "ctrl_state.out")


def reference_part(folder, name, header, cells, vdd, vddd, temp):
    """VREF for every code at one temperature: after power-up the ladder pins step through codes 0 to 31, one
    every CODE_TIME, with the track switches closed as in COOL, and VREF is taken at the end of each."""
    run = folder / name
    run.mkdir(exist_ok=True)
    write_spiceinit(run)
    pins = static_pins(pin_levels([0] * 5, ("trk_top", "trk_bot")))
    sources = []
    for bit, pin in enumerate(PINS[:5]):
        points = ["0 0"]
        for code in range(1, 32):
            edge = SETTLE_TIME + (code - 1) * CODE_TIME + CODE_TIME
            before, after = (code - 1) >> bit & 1, code >> bit & 1
            points += [f"{edge}u {{vddd*{before}}}", f"{edge + 0.005}u {{vddd*{after}}}"]
        sources.append(f"vsrc_{pin} src_{pin} 0 pwl " + " ".join(points))
        pins = re.sub(rf"(?m)^vsrc_{pin} .*$", sources[-1], pins)
    stop = SETTLE_TIME + 32 * CODE_TIME
    measures = [f".meas tran vref_{code} find v(vref) at={SETTLE_TIME + (code + 1) * CODE_TIME - 0.01}u"
                for code in range(32)]
    def text(setting):
        ramp, step = setting
        body = "\n".join([pins, *measures, f".tran 0.5u {stop}u 0 {min(step, CODE_TIME / 20)}u"])
        return deck(f"kelvin-crest VREF against code at {temp:.2f} C", header, cells, vdd, vddd, temp, body, ramp)

    found = st.values(retried(run, "reference.sp", text, POWER_UPS))
    return {code: found.get(f"vref_{code}") for code in range(32)}


def reference(folder, header, cells, vdd, vddd, ambient, pool):
    """VREF at ambient and ambient + 30 K for every code, in two runs side by side. Returns a function that
    waits for them."""
    runs = {tag: pool.submit(reference_part, folder, f"reference_{tag}", header, cells, vdd, vddd, temp)
            for tag, temp in (("cold", ambient), ("hot", ambient + HOT_STEP))}

    def result():
        cold, hot = runs["cold"].result(), runs["hot"].result()
        deltas, levels = {}, {}
        for code in range(32):
            if cold[code] is None or hot[code] is None:
                raise st.SimulationError(f"the reference sweep has no VREF for code {code}")
            deltas[code], levels[code] = hot[code] - cold[code], cold[code]
        return deltas, levels

    return result


def hold_nodes(cells):
    """Both plates of every MIM capacitor in the macro, as the bench names them."""
    text = cells + (ROOT / "analog" / "kelvin_crest.spice").read_text()
    circuits = st.subcircuits(text)
    ports = circuits["kelvin_crest"][0]
    top = {"vdd": "vdd", "vss": "0", "vddd": "vddd", "vref": "vref", "test": "test"}
    nodes = [top.get(port, port) for port in ports]
    return st.device_nodes(circuits, "kelvin_crest", "xdut", nodes, "cap_cmim")


class Search:
    """The closed-loop search, step by step, with cool segments run ahead of the hot ones.

    The controller alone decides each step. A cool segment that ran ahead on the guess that the code steps up is
    used only if the controller's state after the hot segment is that step up; any other state that is not DONE
    fails the bench."""

    KEPT = ("search_code", "test_step", "code", "done", "force_code", "wait_latched", "en_sync", "tm_sync")

    def __init__(self, folder, header, cells, vdd, vddd, ambient, vvp, pool, log):
        self.folder, self.header, self.cells, self.vdd, self.vddd = folder, header, cells, vdd, vddd
        self.ambient, self.vvp, self.pool, self.log = ambient, vvp, pool, log
        self.capacitors = hold_nodes(cells)
        self.tc = st.cmim_tc()

    def cool(self, step, rise, state):
        """TRACK's last cycles, HOLD and the start of HEAT, from the tracking operating point at the step's code."""
        name = f"step{step:02d}_cool"
        temp = self.ambient + rise
        levels = pin_levels(code_bits(state["search_code"]), TRACKING)
        start = settled_point(self.folder, name, self.header, self.cells, self.vdd, self.vddd, temp,
                              static_pins(levels))
        state = state | {"phase": PHASE["track"], "count": TRACK_TAIL - 1}
        nodes, power, after = transient(self.folder, name, self.header, self.cells, self.vdd, self.vddd, temp,
                                        self.vvp, state, levels, TRACK_TAIL + HOLD + HEAT_START, start)
        if after["phase"] != PHASE["heat"]:
            raise st.SimulationError(f"step {step}: the cool segment ended in phase {after['phase']}, not HEAT")
        return temp, nodes, power, after, start

    def hot(self, step, cold, rise, nodes, after):
        """The end of HEAT, SETTLE, AZ, COMPARE and DECIDE at the hot temperature, from the cool segment's last node
        voltages, with each of the detector's MIM capacitors carrying its charge."""
        hot = self.ambient + rise
        ratio = st.cmim_ratio(cold, hot, self.tc)
        start = dict(nodes)
        for device, (plus, minus) in self.capacitors:
            if device.startswith(CARRIED):
                low = nodes.get(minus, 0.0)
                start[plus] = low + ratio * (nodes[plus] - low)
        levels = pin_levels(code_bits(after["search_code"]), HEATING)
        levels["heat_alive"] = after.get("heat_alive", 0)
        state = after | {"count": HEAT_END - 1}
        return transient(self.folder, f"step{step:02d}_hot", self.header, self.cells, self.vdd, self.vddd, hot,
                         self.vvp, state, levels, HEAT_END + SETTLE + AZ + COMPARE + DECIDE + 4, start)

    def run(self, start):
        """Steps until DONE. Cool segments run ahead on the guess that the code steps up, LOOKAHEAD steps at most
        beyond the last decided one, and each hot segment starts as soon as its cool segment ends."""
        cooling, heating, rises, guesses, power = {}, {}, {1: 0.0}, {1: start}, {}
        cooling[1] = self.pool.submit(self.cool, 1, 0.0, start)
        step, decided, began = 1, 0, time.time()
        while True:
            if step in cooling and step - decided <= LOOKAHEAD:
                cold, nodes, power[step], after, _ = cooling.pop(step).result()
                rise = st.heat(rises[step], power[step], T_WAIT)
                heating[step] = (cold, rise, self.pool.submit(self.hot, step, cold, rise, nodes, after))
                if after["search_code"] < 31:
                    rises[step + 1] = st.cool(rise, T_WAIT + (SETTLE + AZ + COMPARE + DECIDE + TRACK) * 1e-6)
                    guesses[step + 1] = after | {"search_code": after["search_code"] + 1, "slope": 1}
                    cooling[step + 1] = self.pool.submit(self.cool, step + 1, rises[step + 1], guesses[step + 1])
                step += 1
                continue
            decided += 1
            cold, rise, future = heating.pop(decided)
            _, _, final = future.result()
            self.log(f"step {decided}: code {guesses[decided]['search_code']}, {cold:.2f} to {self.ambient + rise:.2f} C, "
                     f"heater {power[decided] * 1e3:.1f} mW, slope {final.get('slope')}, done {final.get('done')}, "
                     f"{time.time() - began:.0f} s from the start")
            if final.get("done"):
                for _, _, other in heating.values():
                    other.cancel()
                for other in cooling.values():
                    other.cancel()
                return final, decided, [power[key] for key in sorted(power) if key <= decided]
            if final["phase"] != PHASE["cool"] or decided >= 32:
                raise st.SimulationError(f"step {decided}: the controller went to phase {final['phase']}, "
                                         "neither COOL nor done")
            if decided + 1 not in guesses:
                raise st.SimulationError(f"step {decided}: code 31 with a positive slope did not end the search")
            differs = [key for key in self.KEPT if final.get(key) != guesses[decided + 1].get(key)]
            if differs:
                raise st.SimulationError(f"step {decided}: the controller's next state differs from a step up in "
                                         f"{differs}")


def build_controller(folder):
    vvp = ROOT / "build" / "cosim" / "trim_ctrl_cosim.vvp"
    done = subprocess.run(["bash", str(ROOT / "tb" / "cosim" / "build.sh")], capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise st.SimulationError(f"the controller did not build: {done.stderr.strip()[:300]}")
    return vvp


def main():
    argparse.ArgumentParser(description="closed-loop self-trim search on transistors").parse_args()
    folder, header, cells, vdd, vddd, temp = setting()
    ambient = st.trim_ambient(temp)
    vvp = build_controller(folder)
    started = time.time()

    def log(line):
        print(line, file=sys.stderr, flush=True)

    start = {"phase": PHASE["track"], "count": TRACK - 1, "search_code": 0, "test_step": 0, "code": 16, "done": 0,
             "slope": 0, "force_code": 16, "wait_latched": 0, "en_meta": 1, "en_sync": 1, "tm_sync": 0}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweep = reference(folder, header, cells, vdd, vddd, ambient, pool)
        final, steps, power = Search(folder, header, cells, vdd, vddd, ambient, vvp, pool, log).run(start)
        deltas, levels = sweep()

    flip = st.flip_code(deltas)
    flip = 32 if flip is None else flip
    for code in range(32):
        log(f"code {code:2d}: VREF {levels[code]:.6f} V, change over the heat step {deltas[code] * 1e6:+8.1f} uV")
    print(f"reference_code = {flip}")
    print(f"landed_code = {final['code']}")
    print(f"landed_slope = {final['slope']}")
    print(f"code_error = {final['code'] - flip}")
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
