import argparse
import collections
import concurrent.futures
import itertools
import os
import re
import subprocess
import sys
import threading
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
HOT_EDGES = HEAT_END + SETTLE + AZ + COMPARE + DECIDE   # clock edges of the hot segment
STEP_EDGE = 9                   # cycles from IDLE to COOL after a STEP edge: synchroniser and first COOL cycles
DIP_WATCH = 150                 # us of COOL after them in which VREF recovers from the emptied capacitors
PHASE = {"idle": 0, "cool": 1, "track": 2, "hold": 3, "heat": 4, "settle": 5, "az": 6, "compare": 7, "decide": 8}
HOT_STEP = 30.0                 # K, the reference sweep's step
START_BELOW = 3                 # the closed loop starts this many codes below the swept flip
FLIP_RANGE = (2, 29)            # the design keeps the swept flip inside these codes
MAX_STEPS = 40                  # a search from flip - 3 needs about 10; more means the loop runs away
SEGMENT_STEP = 0.5              # us, largest time step of a segment
SETTLED_AFTER = 400             # us of tracking with the pins held, to move a chain to a step's code and temperature
SETTLE_STEP = 5                 # us, largest time step of a settling run, of which only the end is kept
SHUNT = "1e15"                  # ohm from every node to ground, a few fA at the floating hold node
VREF_LOAD = "20p"
CARRIED = ("xdut.xdet.xch", "xdut.xdet.xct")   # the hold and tap capacitors, which float through HEAT
CORE = ("xdut.xcore.", "vref", "xdut.vref_tap", "xdut.ptat", "xdut.gate")   # nodes of the core and its outputs
HOLD_NODE, LIVE_NODE = "xdut.hold", "xdut.xdet.tapf"


PINS = ["lad0", "lad1", "lad2", "lad3", "lad4", "heat_on", "heat_alive", "det_en", "trk_top", "trk_bot",
        "az", "cmp", "sel_vref", "sel_hold", "sel_ptat"]
TRACKING = ("det_en", "trk_top", "trk_bot")
HEATING = ("heat_on",)


# SETTING

def setting():
    """Header, cells and corner that sign-off hands to the command."""
    return st.signoff_setting("make search", ("VDD", "VDDD", "TEMP"))


def at_temperature(header, temp):
    return re.sub(r"(?im)^\.temp\b.*$", "", header) + f".temp {temp:.4f}\n"


# BENCH AROUND THE MACRO

def frame(vdd, vddd, tm=0):
    """Supplies, the macro with its supply pin's on-chip decoupling, its VREF load and the tester's TEST load."""
    return f"""
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.2
cdecouple vdd 0 1n
vdigital vddd 0 {vddd}
xdut vdd 0 vddd en_pin lad0 lad1 lad2 lad3 lad4 heat_on heat_alive det_en trk_top trk_bot az cmp
+ tm_pin sel_vref sel_hold sel_ptat slope_d por_n_d vref test kelvin_crest
cload vref 0 {VREF_LOAD}
rtester test 0 10meg
ctester test 0 100p
* static pins through cell buffers
ven_src en_src 0 {vddd}
xbuf_en en_pin en_src vddd 0 sg13g2_buf_1
vtm_src tm_src 0 {vddd if tm else 0}
xbuf_tm tm_pin tm_src vddd 0 sg13g2_buf_1
"""


def controller(vvp, levels, edges, tm=0, force=0, step_at=None):
    """The controller in d_cosim, its outputs through bridges and cell buffers into the macro's pins.

    d_cosim drives its outputs low until its first event, so the operating point and the first nanoseconds would see
    every control low. Each pin is therefore held at its loaded level for the first microsecond, before the first
    clock edge can change any output, and the controller's own output takes over from then on. TM and CODE_FORCE are
    static, and STEP rises at step_at (us) when it is given. The clock pulses only at the given edges."""
    order = ["lad4", "lad3", "lad2", "lad1", "lad0"] + PINS[5:]
    outputs = " ".join(f"d_{pin}" for pin in order)
    handover = "\n".join(f"alive_{pin} [d_{pin} go] live_{pin} handover_and\n"
                         f"aheld_{pin} [{'one' if levels[pin] else 'zero'} ~go] held_{pin} handover_and\n"
                         f"apin_{pin} [live_{pin} held_{pin}] e_{pin} handover_or" for pin in order)
    bridged = " ".join(f"e_{pin}" for pin in order)
    analog = " ".join(f"b_{pin}" for pin in order)
    buffers = "\n".join(f"xbuf_{pin} {pin} b_{pin} vddd 0 sg13g2_buf_1" for pin in PINS)
    forced = " ".join("one" if bit else "zero" for bit in reversed(code_bits(force)))
    step = "zero"
    stepping = ""
    if step_at is not None:
        step = "step_digital"
        stepping = (f"vstep step_source 0 pwl 0 0 {step_at}u 0 {step_at + 0.005}u 1.2\n"
                    "astep [step_source] [step_digital] logic_in")
    return f"""
vclock clock 0 pwl {clock_pulses(edges)}
aclock [clock] [clk] logic_in
vhigh pin_high 0 1.2
vlow pin_low 0 0
apins [pin_high pin_low] [one zero] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6
aback [por_n_d slope_d] [por_digital slope_digital] logic_in
{stepping}
actrl [clk por_digital one zero zero zero {'one' if tm else 'zero'} {forced} {step} slope_digital]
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


# CLOCK EDGES
# No analog block sees the clock, and each of its edges costs the solver a restart of its step size. A segment
# therefore clocks the controller only at the edges where an output can change. The cosimulation wrapper runs the
# cycles in between at the next edge and stops the bench if an output would have changed in one of them.
ORDER = ("cool", "track", "hold", "heat", "settle", "az", "compare", "decide")
LAST_COUNT = {"track": TRACK - 1, "hold": HOLD - 1, "settle": SETTLE - 1, "az": AZ - 1, "compare": COMPARE - 1,
              "decide": DECIDE - 1}
ALIVE_MARK = 7                  # heat_alive toggles on entering a HEAT count whose last three bits are ones


def wait_count(wait=0):
    return (round(T_WAIT * 1e6) << wait) - 1


def clock_edges(state, cycles):
    """Edges 1 to cycles of a segment (edge k rises at k - 0.5 us) at which an output can change: phase changes, the
    top plate opening in HOLD and heat_alive's toggles. From IDLE, COMPARE or DECIDE on, every edge is kept, for the
    synchronisers and the decision."""
    phase = next(name for name, number in PHASE.items() if number == state["phase"])
    count, kept = state["count"], []
    for edge in range(1, cycles + 1):
        if phase in ("idle", "compare", "decide"):
            return kept + list(range(edge, cycles + 1))
        if count:
            count -= 1
            if (phase == "hold" and count == 0) or (phase == "heat" and count % 8 == ALIVE_MARK):
                kept.append(edge)
        else:
            phase = ORDER[ORDER.index(phase) + 1]
            count = LAST_COUNT.get(phase, wait_count(state.get("wait_latched", 0)))
            kept.append(edge)
    return kept


def clock_pulses(edges):
    """A PWL clock with a 1 us period's pulse at each edge: rising at k - 0.5 us, 1 ns edges."""
    points = ["0 0"]
    for edge in edges:
        rise = edge - 0.5
        points.append(f"{rise:.3f}u 0 {rise + 0.001:.3f}u 1.2 {rise + 0.5:.3f}u 1.2 {rise + 0.501:.3f}u 0")
    return " ".join(points)


def heat_alive_at(count, wait=0):
    """heat_alive at a HEAT count: 0 before HEAT, toggled on entering every count whose last three bits are ones."""
    first = wait_count(wait)
    marked = count + (ALIVE_MARK - count % 8) % 8
    return ((first - marked) // 8 + 1) % 2 if marked <= first else 0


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


# PINS

def pin_levels(bits, high=()):
    """The controller's pins as 0 or 1: the ladder bits, and the named controls high."""
    return dict(zip(PINS[:5], bits)) | {pin: int(pin in high) for pin in PINS[5:]}


def static_pins(levels, before=None):
    """The controller's pins held by DC sources through cell buffers. With before, a pin that differs starts at its
    earlier level and moves with a 5 ns edge after 10 ns, so that a run from an earlier state starts consistent."""
    lines = []
    for pin in PINS:
        level = f"{{vddd*{levels[pin]}}}"
        if before is not None and before.get(pin, levels[pin]) != levels[pin]:
            level = f"pwl 0 {{vddd*{before[pin]}}} 10n {{vddd*{before[pin]}}} 15n {{vddd*{levels[pin]}}}"
        lines.append(f"vsrc_{pin} src_{pin} 0 {level}\nxbuf_{pin} {pin} src_{pin} vddd 0 sg13g2_buf_1")
    return "\n".join(lines)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


FIRST_PINS = pin_levels(code_bits(16), TRACKING)   # the first state's, code 16 and tracking


# RUNS

def deck(title, header, cells, vdd, vddd, temp, body, tm=0, options="", shunt=SHUNT):
    return "\n".join([title, at_temperature(header, temp), cells, f'.include "{ROOT}/analog/kelvin_crest.spice"',
                      frame(vdd, vddd, tm), body, f".option rshunt={shunt} {options}", ".end", ""])


# Operating points of the whole macro failed at one corner or another, from the kit's defaults and even seeded with
# a settled state one code away, and stopped in an npn13G2 of Q1. A chain therefore starts from the core's own
# operating point and moves between codes and temperatures by short transients with the pins held. Of the decks
# of the whole macro, only the reference sweep solves operating points, each code's from the one before, with
# gmin stepped down by a factor of 2 rather than 10. KLU took the hot sweep at tt from 86 to 68 s and moved no code's
# VREF by more than 0.02 uV.
POINT_OPTIONS = "gminfactor=2 klu"
CORE_PORTS = {"vref": "vref", "tap": "xdut.vref_tap", "ptat": "xdut.ptat", "gate": "xdut.gate"}


def kept_from(stop_us, compare, watch):
    """Start in us of what a segment keeps: the whole segment when VREF is watched, the last microseconds before the
    compare, or else the last 20 ns."""
    if watch:
        return 0
    return HEAT_END + SETTLE + AZ - 2 if compare else stop_us - 0.02


def checked_run(deck_path, folder):
    """st.run, and a failed operating point is an error too: ngspice would go on from a transient one, which leaves
    the latches undecided."""
    started = time.time()
    text = st.run(deck_path, folder, minutes=60)
    print(f"{time.strftime('%H:%M:%S')}  {Path(folder).name}/{Path(deck_path).name}: {time.time() - started:.1f} s",
          file=sys.stderr, flush=True)
    if "Transient op started" in text:
        raise st.SimulationError(f"{deck_path}: the operating point failed and fell back to a transient one")
    return text


def seeded(nodes, kind):
    """.nodeset or .ic lines for the given node voltages, leaving out the sources of the static pins, which the
    segments with the controller do not have."""
    return "".join(f".{kind} v({node})={volts:.9f}\n" for node, volts in nodes.items() if not node.startswith("src_"))


class Bench:
    """The macro in the bench frame at one corner, with the controller in d_cosim."""

    def __init__(self, folder, header, cells, vdd, vddd, vvp):
        self.folder, self.header, self.cells, self.vdd, self.vddd, self.vvp = folder, header, cells, vdd, vddd, vvp
        self.capacitors = [(device, plates) for device, plates in hold_nodes(cells) if device in CARRIED]
        if len(self.capacitors) != len(CARRIED):
            raise st.SimulationError(f"the netlist has {len(self.capacitors)} of the capacitors {CARRIED}")
        self.tc = st.cmim_tc()

    def folder_for(self, name):
        run = self.folder / name
        run.mkdir(exist_ok=True)
        return run

    def first_state(self, name, temp, levels):
        """The state that a chain starts from. The core and the por converge alone at every corner, the core at the
        code of levels and with its bias outputs on VDD. The whole macro's point is then found with both held, and
        the macro settles from there with the pins held. Starting with the core biased keeps Q1 and Q2 out of the
        low-current region where a power-up of the macro stopped on a time step."""
        run = self.folder_for(name)
        bits = " ".join("vdd" if levels[pin] else "0" for pin in PINS[:5])
        body = "\n".join([f"vdd vdd 0 {self.vdd}", f"vddd vddd 0 {self.vddd}",
                          f"xcore vdd 0 vref tap ptat vdd vdd vdd {bits} gate gate bgr_core",
                          f"cload vref 0 {VREF_LOAD}", "xpor vdd 0 vddd por_n por por", ".control", "op",
                          "set wr_vecnames", "wrdata alone.txt all", ".endc", f".option rshunt={SHUNT}", ".end", ""])
        (run / "alone.sp").write_text("\n".join([f"kelvin-crest core and por alone {name}",
                                                 at_temperature(self.header, temp), self.cells, body]))
        checked_run(run / "alone.sp", run)
        alone, _ = st.last_row(run / "alone.txt")
        core = {f"xdut.{node}" if node.startswith("xcore.") else CORE_PORTS[node]: volts
                for node, volts in alone.items() if node.startswith("xcore.") or node in CORE_PORTS}
        por = {f"xdut.{node}": volts for node, volts in alone.items() if node.startswith("xpor.") or
               node in ("por_n", "por")}
        if "vref" not in core or "xdut.por_n" not in por:
            raise st.SimulationError(f"{run}: the operating point alone has no vref or por_n")

        # The macro's point around the held core needed 3.5 minutes of gmin stepping with the 1e15 ohm shunt that
        # the hold node needs, because every stack node between two off devices floats. With 1 Gohm and KLU it took
        # 26 s. That point starts the settling run with the real shunt, less the por's nodes, whose tens of nA the
        # 1 Gohm shunts disturb: from the shunted por the settling run stopped on a time step in its npn.
        shunted = self.settled(f"{name}_shunted", temp, levels, core | por | {"vdd": self.vdd, "vdd_pin": self.vdd},
                               stop_us=2, options="klu", shunt="1e9")
        return self.settled(name, temp, levels, shunted | por)

    def settled(self, name, temp, levels, ics, tm=0, stop_us=SETTLED_AFTER, before=None, options="", shunt=SHUNT):
        """Every node voltage after stop_us of tracking with the controller's pins held by DC sources, from the node
        voltages ics of an earlier state. This keeps every latch where it was, and it moves the chain to a new code
        and temperature where an operating point of the whole macro would not converge."""
        run = self.folder_for(name)
        body = "\n".join([static_pins(levels, before), seeded(ics, "ic"), ".control",
                          f"tran 0.5u {stop_us}u {stop_us - 0.02}u {min(SETTLE_STEP, stop_us / 4)}u",
                          "set wr_vecnames", "wrdata end.txt all", ".endc"])
        (run / "settle.sp").write_text(deck(f"kelvin-crest settling {name}", self.header, self.cells, self.vdd,
                                            self.vddd, temp, body, tm=tm, options=options, shunt=shunt))
        checked_run(run / "settle.sp", run)
        nodes, _ = st.last_row(run / "end.txt")
        return nodes

    def segment(self, name, temp, state, levels, stop_us, ics, tm=0, step_at=None, compare=False, watch=None):
        """One segment of a step, the controller loaded with state, starting from the node voltages ics. Returns every
        node voltage at its end, the supply power there, the controller's state, and with compare the held sample and
        live minus held as the comparator fires. With watch (VREF's level in V) the log also gives VREF's lowest
        value and the time at which it is back within 1 % of that level."""
        run = self.folder_for(name)
        link = run / "ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(self.vvp)
        write_state(run / "ctrl_state.in", state)
        for old in ("ctrl_state.out", "end.txt"):
            (run / old).unlink(missing_ok=True)
        # Little is kept (kept_from), so that every node can be written at the end.
        edges = clock_edges(state, int(stop_us + 0.5))
        body = "\n".join([controller("./ctrl.vvp", levels, edges, tm, state.get("force_code", 0), step_at),
                          seeded(ics, "ic"), ".control",
                          f"tran 0.1u {stop_us}u {kept_from(stop_us, compare, watch)}u {SEGMENT_STEP}u",
                          *(["set numdgt=12", f"meas tran held find v({HOLD_NODE}) when v(cmp)=0.6 rise=1",
                             f"meas tran live find v({LIVE_NODE}) when v(cmp)=0.6 rise=1",
                             "let live_minus_held = live - held",
                             f"meas tran reading find v(slope_d) at={HEAT_END + SETTLE + AZ + COMPARE - 0.5}u",
                             "print held live_minus_held reading"] if compare else []),
                          *(["let vref_lowest = vecmin(v(vref))",
                             f"let vref_back_s = vecmax(time * (v(vref) lt {0.99 * watch}))",
                             "print vref_lowest vref_back_s"] if watch else []),
                          "set wr_vecnames", "wrdata end.txt all", ".endc"])
        (run / "segment.sp").write_text(deck(f"kelvin-crest search segment {name}", self.header, self.cells,
                                             self.vdd, self.vddd, temp, body, tm=tm))
        text = checked_run(run / "segment.sp", run)
        nodes, branches = st.last_row(run / "end.txt")
        if "vref" not in nodes or "vsupply#branch" not in branches:
            raise st.SimulationError(f"{run}: the segment's end has no vref or supply current")
        power = -nodes["vdd_pin"] * branches["vsupply#branch"]
        found = comparator_inputs(text) if compare else None
        if compare and found is None:
            raise st.SimulationError(f"{run}: the comparator did not fire")
        if watch:
            found = st.values(text)
            if "vref_lowest" not in found or "vref_back_s" not in found:
                raise st.SimulationError(f"{run}: no lowest VREF or recovery time in the log")
            if nodes["vref"] < 0.99 * watch:
                found["vref_back_s"] = None
        return nodes, power, read_state(run / "ctrl_state.out"), found

    def replay(self, name, state, reading, tm=0):
        """The controller's state after a hot segment loaded with state, run in Icarus alone with the comparator's
        reading held at its input."""
        run = self.folder_for(name)
        write_state(run / "ctrl_state.in", state)
        (run / "ctrl_state.out").unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.vvp.with_name("trim_ctrl_replay.vvp")), f"+cycles={HOT_EDGES}",
                   f"+slope={int(reading)}", f"+tm={tm}", f"+force={state.get('force_code', 0)}"]
        done = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=120)
        (run / "replay.log").write_text(done.stdout + done.stderr)
        if done.returncode or "ERROR" in done.stdout or not (run / "ctrl_state.out").exists():
            raise st.SimulationError(f"{run}: the controller's replay failed (see replay.log)")
        return read_state(run / "ctrl_state.out")

    def carried(self, nodes, point, cold, hot):
        """Node voltages for the start of a hot segment. The die warms for 80 ms, so the core and VREF start from
        point, a state settled at the hot temperature. The hold and tap capacitors float through HEAT and keep the
        charge that they had at the end of the cool segment, so the voltage across each is scaled by
        C(cold)/C(hot). Every other node, the heater and the latches among them, continues from the cool segment's
        end."""
        start = dict(nodes)
        start.update({node: volts for node, volts in point.items() if node.startswith(CORE)})
        ratio = st.cmim_ratio(cold, hot, self.tc)
        for device, (plus, minus) in self.capacitors:
            low = nodes.get(minus, 0.0)
            charge(start, device, plus, low + ratio * (nodes[plus] - low))
        return start

    def discharged(self, nodes):
        """Node voltages with the hold and tap capacitors at 0 V, as after power-up."""
        start = dict(nodes)
        for device, (plus, _) in self.capacitors:
            charge(start, device, plus, 0.0)
        return start


def charge(nodes, device, plus, volts):
    """Set a kit MIM capacitor's top plate. The capacitance sits behind a 55 mohm strip on the node device.1 inside
    the kit's subcircuit, and the charge is that node's, so both are set."""
    nodes[plus] = volts
    nodes[f"{device}.1"] = volts


def comparator_inputs(text):
    """(held, live minus held, slope_d) in volts from a segment's log, slope_d at the edge that ends COMPARE, or None
    when the comparator did not fire in it."""
    found = st.values(text)
    if all(name in found for name in ("held", "live_minus_held", "reading")):
        return found["held"], found["live_minus_held"], found["reading"]
    return None


def hold_nodes(cells):
    """Both plates of every MIM capacitor in the macro, as the bench names them."""
    text = cells + (ROOT / "analog" / "kelvin_crest.spice").read_text()
    circuits = st.subcircuits(text)
    ports = circuits["kelvin_crest"][0]
    top = {"vdd": "vdd", "vss": "0", "vddd": "vddd", "vref": "vref", "test": "test"}
    nodes = [top.get(port, port) for port in ports]
    return st.device_nodes(circuits, "kelvin_crest", "xdut", nodes, "cap_cmim")


# REFERENCE SWEEP

def reference_part(bench, name, temp, seed):
    """VREF for every code at one temperature, with the track switches closed as in COOL: a DC sweep of a code
    source whose bits drive the ladder pins, so that each code's operating point starts from the one before, and
    the first from the settled state seed."""
    run = bench.folder_for(name)
    levels = pin_levels([0] * 5, ("trk_top", "trk_bot"))
    pins = static_pins(levels)
    for bit, pin in enumerate(PINS[:5]):
        pins = re.sub(rf"(?m)^vsrc_{pin} .*$", f"bsrc_{pin} src_{pin} 0 v = {{vddd}} * (floor((v(code) + 0.5) / "
                      f"{2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))", pins)
    lines = [pins, "vcode code 0 0", seeded(seed, "nodeset"), ".control", "set numdgt=12",
             "dc vcode 0 31 1"]
    for code in range(32):
        lines += [f"let vref_{code} = v(vref)[{code}]", f"print vref_{code}"]
    lines.append(".endc")
    (run / "reference.sp").write_text(deck(f"kelvin-crest VREF against code at {temp:.2f} C", bench.header,
                                           bench.cells, bench.vdd, bench.vddd, temp, "\n".join(lines),
                                           options=POINT_OPTIONS))
    found = st.values(checked_run(run / "reference.sp", run))
    missing = [code for code in range(32) if f"vref_{code}" not in found]
    if missing:
        raise st.SimulationError(f"{run}: no VREF for codes {missing}")
    return {code: found[f"vref_{code}"] for code in range(32)}


def hot_reference(bench, ambient, seed):
    """The sweep at ambient plus the heat step, seeded with the first state settled at that temperature: seeded at
    ambient, its first point took two to five times as long as the whole cold sweep."""
    hot = ambient + HOT_STEP
    return reference_part(bench, "reference_hot", hot, bench.settled("reference_hot_point", hot, FIRST_PINS, seed))


def reference(bench, ambient, submit, seed):
    """The change of VREF over the heat step, and VREF at ambient, for every code."""
    cold = submit(reference_part, bench, "reference_cold", ambient, seed)
    hot = submit(hot_reference, bench, ambient, seed)
    cold, hot = cold.result(), hot.result()
    return {code: hot[code] - cold[code] for code in range(32)}, cold


# JUDGEMENT

def judge(flip, landed_code, landed_slope, low=FLIP_RANGE[0], high=FLIP_RANGE[1]):
    """The search fails outright where the range ends make its code error meaningless."""
    if flip is None:
        raise st.SimulationError("the reference sweep has no sign flip: every code reads a positive slope")
    if not low <= flip <= high:
        raise st.SimulationError(f"the swept flip is code {flip}, outside codes {low} to {high}")
    if landed_code == 0 and landed_slope == 0:
        raise st.SimulationError("the search ended at code 0 with a negative slope, out of range at the bottom")
    if landed_code == 31 and landed_slope == 1:
        raise st.SimulationError("the search ended at code 31 with a positive slope, out of range at the top")


def detector_error(found, swept):
    """Live minus held as the comparator fires, less the swept change for the code, in volts."""
    return found[1] - swept


# STEPS

Step = collections.namedtuple("Step", "final nodes pins power error rise code decided reading name")


def hot_state(state):
    """The controller's state as a hot segment loads it, HEAT_END cycles before the end of HEAT."""
    heat_alive = heat_alive_at(HEAT_END - 1, state.get("wait_latched", 0))
    return state | {"phase": PHASE["heat"], "count": HEAT_END - 1, "heat_alive": heat_alive}


def decision(state):
    return tuple(state[name] for name in DECISION)


def run_step(bench, name, state, ambient, rise, nodes, pins, deltas, log, tm=0):
    """COOL's end to DECIDE at the state's ladder code, starting from the node voltages and pins of an earlier
    tracking state, with the die rise above ambient left from the steps before."""
    code = state["force_code"] if state.get("test_step") else state["search_code"]
    cold = ambient + rise
    loaded = state | {"phase": PHASE["track"], "count": TRACK_TAIL - 1}
    selected = ("sel_hold",) if tm else ()
    levels = pin_levels(code_bits(code), TRACKING + selected)
    start = bench.settled(f"{name}_point", cold, levels, nodes, tm, before=pins)
    ended, power, after, _ = bench.segment(f"{name}_cool", cold, loaded, levels, TRACK_TAIL + HOLD + HEAT_START,
                                           start, tm=tm)
    if after["phase"] != PHASE["heat"]:
        raise st.SimulationError(f"{name}: the cool segment ended in phase {after['phase']}, not HEAT")
    heated = st.heat(rise, power, T_WAIT)
    hot = ambient + heated
    point = bench.settled(f"{name}_hot_point", hot, levels, start, tm)
    levels = pin_levels(code_bits(code), HEATING + selected)
    hot_load = hot_state(after)
    levels["heat_alive"] = hot_load["heat_alive"]
    # The segment ends 3 ns after the clock edge that ends DECIDE, once the controller has written its next state
    # and before the track switches move, since the next step starts with a settling run in any case.
    final_nodes, _, final, found = bench.segment(
        f"{name}_hot", hot, hot_load, levels, HOT_EDGES - 0.497, bench.carried(ended, point, cold, hot), tm=tm,
        compare=True)
    reading = found[2] > bench.vddd / 2

    # The replay that later steps at this code may take in place of the analog run must agree with the
    # cosimulation here.
    replayed = bench.replay(f"{name}_replay", hot_load, reading, tm)
    if decision(replayed) != decision(final):
        raise st.SimulationError(f"{name}: the controller's replay decided {decision(replayed)}, the cosimulation "
                                 f"{decision(final)}")
    error = detector_error(found, deltas[code])
    log(f"{name}: code {code}, {cold:.2f} to {hot:.2f} C, heater {power * 1e3:.1f} mW, live - held "
        f"{found[1] * 1e6:+.1f} uV, swept {deltas[code] * 1e6:+.1f} uV, detector error {error * 1e6:+.1f} uV, "
        f"slope {final.get('slope')}, vote {final.get('vote')} lead {final.get('lead')}, done {final.get('done')}")
    return Step(final, final_nodes, pin_levels(code_bits(code), selected), power, error, after_step(heated), code,
                decision(state), reading, name)


def after_step(heated):
    """The die's rise above ambient at the next step's TRACK tail, from its rise at the end of HEAT."""
    return st.cool(heated, T_WAIT + (SETTLE + AZ + COMPARE + DECIDE + TRACK) * 1e-6)


# CLOSED LOOP
# Every step tracks for 256 us after 80 ms of COOL, so beyond the die's temperature a step keeps nothing of the one
# before it: the hold and tap capacitors track VREF again, the preamp is zeroed again and the heater's one-shot is
# reset. The controller's vote registers drive no pin. A step's analog run therefore depends only on its code and
# the die's rise, and the closed loop runs it once for each: from the first state moved to its code and
# temperature. A later step at the same code and rise takes the comparator's reading of that run, and the
# controller's RTL decides from it in Icarus. Steps run ahead on a guess of the controller's decisions from the
# swept change and of the rise from the first step's heater power. A run made on a wrong guess is kept for its code
# and rise, and the controller's own state decides every step.
CLIMB, CONFIRM, BELOW = 0, 1, 2
VOTE_MARGIN, VOTE_CAP = 3, 15
DECISION = ("search_code", "vote", "lead", "tally", "done", "phase")
AHEAD = 2                       # analog runs of the closed loop at once
RISE_TOLERANCE = 0.01           # K of die rise within which two steps at one code are the same analog run


def guess_next(state, positive):
    """The controller's state after a step that reads the given slope, as far as the next step needs it. A wrong
    guess costs time only: the controller's own state decides."""
    code, vote, lead, tally = state["search_code"], state["vote"], state["lead"], state["tally"]
    after = state | {"phase": PHASE["cool"], "slope": int(positive)}
    if vote == CLIMB:
        if positive and code == 31:
            return after | {"phase": PHASE["idle"], "code": code, "done": 1}
        if positive:
            return after | {"search_code": code + 1}
        return after | {"vote": CONFIRM, "lead": -1, "tally": 1}
    lead, tally = lead + (1 if positive else -1), tally + 1
    if abs(lead) < VOTE_MARGIN and tally < VOTE_CAP:
        return after | {"lead": lead, "tally": tally}
    after |= {"lead": 0, "tally": 0}
    if lead > 0 and vote == CONFIRM:
        if code == 31:
            return after | {"phase": PHASE["idle"], "code": code, "done": 1}
        return after | {"vote": CLIMB, "search_code": code + 1, "slope": 1}
    if lead > 0:
        return after | {"phase": PHASE["idle"], "code": code + 1, "done": 1, "slope": 0}
    if code:
        return after | {"vote": BELOW, "search_code": code - 1, "slope": 0}
    return after | {"phase": PHASE["idle"], "code": 0, "done": 1, "slope": 0}


def closed_loop(bench, ambient, deltas, start_code, seed, log, submit):
    """The search from start_code to DONE. Returns the final state and the steps in order."""
    state = {"phase": PHASE["track"], "count": 0, "search_code": start_code, "vote": CLIMB, "lead": 0, "tally": 0,
             "test_step": 0, "code": 16, "done": 0, "slope": 1, "force_code": 0, "wait_latched": 0,
             "en_meta": 1, "en_sync": 1, "tm_sync": 0}
    steps, rise, power, analog, runs = [], 0.0, None, [], itertools.count(1)

    def analog_run(guess, guess_rise):
        """The analog run at the guess's code and rise, started when none matches."""
        for code, other_rise, future in analog:
            if code == guess["search_code"] and abs(other_rise - guess_rise) <= RISE_TOLERANCE:
                return future
        future = submit(run_step, bench, f"step{guess['search_code']:02d}_{next(runs):02d}", guess, ambient,
                        guess_rise, seed, FIRST_PINS, deltas, log)
        analog.append((guess["search_code"], guess_rise, future))
        return future

    while not state.get("done"):
        if len(steps) >= MAX_STEPS:
            raise st.SimulationError(f"the search did not end within {MAX_STEPS} steps")
        if state["phase"] not in (PHASE["track"], PHASE["cool"]):
            raise st.SimulationError(f"step {len(steps)}: the controller went to phase {state['phase']}, "
                                     "neither COOL nor done")

        # the run that the next step needs, and runs for the guessed steps after it
        needed = analog_run(state, rise)
        guess, guess_rise = state, rise
        for _ in range(MAX_STEPS - len(steps)):
            if power is None or sum(not future.done() for _, _, future in analog) >= AHEAD:
                break
            guess = guess_next(guess, deltas[guess["search_code"]] > 0)
            guess_rise = after_step(st.heat(guess_rise, power, T_WAIT))
            if guess.get("done"):
                break
            analog_run(guess, guess_rise)

        run = needed.result()
        if run.decided == decision(state):
            step = run
        else:
            name = f"step{len(steps) + 1:02d}"
            final = bench.replay(f"{name}_replay", hot_state(state), run.reading)
            step = run._replace(final=final, decided=decision(state), name=name)
            log(f"{name}: code {run.code}, the reading of {run.name} replayed, slope {final.get('slope')}, vote "
                f"{final.get('vote')} lead {final.get('lead')}, done {final.get('done')}")
        steps.append(step)
        power = power or step.power
        state, rise = step.final, step.rise
    for _, _, future in analog:
        future.cancel()
    return state, steps, sum(future.done() and not future.cancelled() for _, _, future in analog)


def test_mode(bench, ambient, deltas, codes, seed, log):
    """Single steps in test mode at the given forced codes, the first from IDLE after power-up, with the hold and tap
    capacitors still at 0 V, each later one from the end of the one before. Returns the steps."""
    first = codes[0]
    idle = pin_levels(code_bits(first), ("sel_vref",))
    # The chain tracks in test mode first, then rests in IDLE, where the hold and tap capacitors are emptied as
    # after power-up.
    tracking = pin_levels(code_bits(first), TRACKING + ("sel_hold",))
    tracked = bench.settled("test_track", ambient, tracking, seed, tm=1, before=FIRST_PINS)
    resting = bench.settled("test_idle", ambient, idle, tracked, tm=1, stop_us=20, before=tracking)
    emptied = bench.discharged(resting)
    state = {"phase": PHASE["idle"], "count": 0, "search_code": 0, "vote": 0, "lead": 0, "tally": 0,
             "test_step": 0, "code": 16, "done": 0, "slope": 0, "force_code": first, "wait_latched": 0,
             "en_meta": 1, "en_sync": 1, "tm_meta": 1, "tm_sync": 1, "step_meta": 0, "step_sync": 0, "step_last": 0}
    # The edge segment runs on into COOL to see VREF recover from the empty capacitors' load.
    edge, _, state, dip = bench.segment("test_step_edge", ambient, state, idle, STEP_EDGE + DIP_WATCH, emptied, tm=1,
                                        step_at=0.2, watch=emptied["vref"])
    if state["phase"] != PHASE["cool"] or not state["test_step"]:
        raise st.SimulationError(f"a STEP edge in IDLE led to phase {state['phase']}, not a COOL test step")
    back = "not within 1 %" if dip["vref_back_s"] is None else f"back within 1 % at {dip['vref_back_s'] * 1e6:.1f} us"
    log(f"test mode: hold node at {emptied[HOLD_NODE]:.3f} V in IDLE and {edge[HOLD_NODE]:.3f} V "
        f"{STEP_EDGE + DIP_WATCH} us after the STEP edge; VREF {emptied['vref']:.4f} V before it, lowest "
        f"{dip['vref_lowest']:.3f} V, {back}")
    # COOL lasts 80 ms, so the first step continues from the settled tracking state rather than from the node
    # voltages a few microseconds into COOL.
    nodes, pins, rise, steps = tracked, tracking, 0.0, []
    for index, code in enumerate(codes, 1):
        done = run_step(bench, f"test{index:02d}", state | {"force_code": code, "test_step": 1, "step_sync": 1,
                                                            "step_last": 1}, ambient, rise, nodes, pins, deltas, log,
                        tm=1)
        if done.final["phase"] != PHASE["idle"] or done.final.get("done"):
            raise st.SimulationError(f"the test step at code {code} ended in phase {done.final['phase']}, not IDLE")
        steps.append(done)
        state, nodes, pins, rise = done.final, done.nodes, done.pins, done.rise
    return steps


def build_controller():
    vvp = ROOT / "build" / "cosim" / "trim_ctrl_cosim.vvp"
    done = subprocess.run(["bash", str(ROOT / "tb" / "cosim" / "build.sh")], capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise st.SimulationError(f"the controller did not build: {done.stderr.strip()[:300]}")
    return vvp


def main():
    argparse.ArgumentParser(description="closed-loop self-trim search on transistors").parse_args()
    folder, header, cells, vdd, vddd, temp = setting()
    ambient = st.trim_ambient(temp)
    bench = Bench(folder, header, cells, vdd, vddd, build_controller())
    started = time.time()

    def log(line):
        print(f"{time.time() - started:6.0f} s  {line}", file=sys.stderr, flush=True)

    # The first state, at the middle code, seeds the sweep and both chains, whose first steps move it to their
    # codes. A failure anywhere ends every other run at once.
    finished = threading.Event()
    with concurrent.futures.ThreadPoolExecutor(max_workers=AHEAD + 1) as pool:
        def failed(done):
            if not finished.is_set() and not done.cancelled() and done.exception():
                log(f"failed: {done.exception()}")
                st.stop_all()

        def submit(*work):
            future = pool.submit(*work)
            future.add_done_callback(failed)
            return future

        try:
            first = bench.first_state("first_state", ambient, FIRST_PINS)
            deltas, levels = reference(bench, ambient, submit, first)
            for code in range(32):
                log(f"code {code:2d}: VREF {levels[code]:.6f} V, change over the heat step "
                    f"{deltas[code] * 1e6:+8.1f} uV")
            flip = st.flip_code(deltas)
            judge(flip, None, None)
            start = max(flip - START_BELOW, 0)
            testing = submit(test_mode, bench, ambient, deltas, (flip - 1, flip + 1), first, log)
            final, steps, runs = closed_loop(bench, ambient, deltas, start, first, log, submit)
            tests = testing.result()
        except st.SimulationError:
            st.stop_all()
            raise

        # runs made on guesses that no step needed
        finished.set()
        st.stop_all()

    judge(flip, final["code"], final["slope"])
    wrong = int(tests[0].final["slope"] != 1) + int(tests[1].final["slope"] != 0)
    errors = [step.error for step in steps + tests]
    print(f"reference_code = {flip}")
    print(f"start_code = {start}")
    print(f"landed_code = {final['code']}")
    print(f"landed_slope = {final['slope']}")
    print(f"code_error = {final['code'] - flip}")
    print(f"testmode_errors = {wrong}")
    print(f"detector_step_uv = {max(abs(error) for error in errors) * 1e6:.2f}")
    print(f"heater_w = {sum(step.power for step in steps) / len(steps):.6f}")
    print(f"steps = {len(steps)}")
    print(f"analog_steps = {runs}")
    print(f"ambient_c = {ambient}")
    print(f"search_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except st.SimulationError as error:
        print(f"search failed: {error}", file=sys.stderr)
        st.stop_all()
        os._exit(1)
