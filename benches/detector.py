import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicetools as st

HOLD_STEP = "100u"              # largest time step from power-up to late AZ
COMPARE_STEP = "5n"             # largest time step from late AZ through the latch and the decision pair
FIRST_STEP = "2n"               # the same in the first trial, which has no breakpoints
STROBE_MARGIN = 50e-9           # s, the decision is read this long after the strobe
# A trial stopped when Newton left for NaN in the first try of a step across the last strobe inverters, and every
# shorter retry started from there, so a smaller maximum step alone did not help. Trials after the first get
# breakpoints over the strobe and the decision pair. The first one, which finds the strobe, runs with a 7 times
# tighter truncation error.
GRID_BEFORE, GRID_SPAN, GRID_STEP = 6e-9, 16e-9, 0.5e-9   # s
TRTOL, FIRST_TRTOL = 7, 1
RETRY_SPAN, RETRY_STEPS = 512e-6, 8
FOLLOW_SPAN, FOLLOW_STEPS = 8e-6, 3
LEVELS = {"low": 0, "high": 1}  # TEST at 0 V and at VDD
START_TOLERANCE = 10e-9         # V, held sample at the start of a compare against the .ic that set it

# Values drawn by the mismatch models. Every deck of a run prints them, and a run whose hold and compares drew
# differently fails.
DRAW = {"draw_pair_a_delvto": "@n.xdet.xm1a.nsg13_hv_pmos[delvto]",
        "draw_pair_b_delvto": "@n.xdet.xm1b.nsg13_hv_pmos[delvto]",
        "draw_latch_a_delvto": "@n.xdet.xmla.nsg13_hv_pmos[delvto]",
        "draw_hold_cap": "@c.xdet.xch.c1[capacitance]",
        "draw_tap_cap": "@c.xdet.xct.c1[capacitance]"}


# TEMPLATE

def split_template(template):
    """(title, circuit) of a bench template, the circuit without its .end."""
    lines = template.rstrip().splitlines()
    if len(lines) < 3 or lines[-1].strip().lower() != ".end":
        raise st.SimulationError("the detector template must end with .end")
    return lines[0], "\n".join(lines[1:-1]) + "\n"


def set_param(circuit, name, value):
    text, count = re.subn(rf"(?m)^\.param {name} = \S+$", f".param {name} = {value}", circuit)
    if count != 1:
        raise st.SimulationError(f"the detector template has {count} lines '.param {name} = ...', not 1")
    return text


def deck(template, header, cells, part, origin="0", level=0):
    title, circuit = split_template(template)
    circuit = set_param(set_param(circuit, "origin", origin), "test_level", level)
    return f"{title}\n{header}\n{cells}\n{circuit}\n{part}\n.end\n"


def detector_instance(template):
    found = [line for line in template.splitlines() if re.match(r"(?i)xdet\s", line)]
    if len(found) != 1 or found[0].split()[-1].lower() != "slope_detector":
        raise st.SimulationError("the detector template needs one instance xdet of slope_detector")
    return found[0]


def driven_nodes(template):
    """Nodes on the terminals of the template's voltage sources. They get no .ic, which would only fight the
    source."""
    found = set()
    for line in template.splitlines()[1:]:
        words = line.lower().split()
        if len(words) >= 3 and words[0][0] in "ve":
            found.update(words[1:3])
    return found - {"0"}


def hold_plates(cells, instance_line):
    """The hold capacitor's top plate as the bench names it: the net on the detector's hold port, and the node
    inside the kit's MIM subcircuit, behind its 55 mohm strip, that carries the charge."""
    circuits = st.subcircuits(cells)
    if "slope_detector" not in circuits:
        raise st.SimulationError("the netlist has no subcircuit slope_detector")
    ports = circuits["slope_detector"][0]
    words = instance_line.lower().split()
    if len(words) != len(ports) + 2 or "hold" not in ports:
        raise st.SimulationError(f"'{instance_line}' does not match the ports {ports}")
    nodes = words[1:-1]
    held = nodes[ports.index("hold")]
    found = [device for device, plates in st.device_nodes(circuits, "slope_detector", words[0], nodes, "cap_cmim")
             if plates[0] == held]
    if len(found) != 1:
        raise st.SimulationError(f"{len(found)} MIM capacitors on the detector's hold node, not 1")
    return held, f"{found[0]}.1"


# CONTROL BLOCKS

def draw_lines():
    lines = []
    for name, value in DRAW.items():
        lines += [f"let {name} = {value}", f"print {name}"]
    return lines


def hold_part(levels):
    """For each TEST level, the run from power-up to late AZ, every node voltage written at its end."""
    lines = [".control", "set wr_vecnames", "let keep_from = hold_end_c - 1e-6"]
    for index, name in enumerate(levels):
        if index:
            lines += [f"alterparam test_level = {LEVELS[name]}", "reset"]
        lines += [f"tran {HOLD_STEP} $&hold_end_c $&keep_from {HOLD_STEP}", f"wrdata hold_{name}.txt all",
                  *draw_lines()]
    return "\n".join(lines + [".endc"])


def start_lines(nodes, plates, driven, trial):
    """.ic lines for every node at the end of the hold that no source sets. The hold capacitor's plate moves down
    by trial, which stands for a live input trial higher."""
    missing = [plate for plate in plates if plate not in nodes]
    if missing:
        raise st.SimulationError(f"the hold's end has no voltage for {missing}")
    lines = [f".param trial = {trial!r}"]
    for node, volts in sorted(nodes.items()):
        if node == "time" or node in driven:
            continue
        if node in plates:
            lines.append(f".ic v({node}) = {{{volts!r} - trial}}")
        else:
            lines.append(f".ic v({node}) = {volts!r}")
    return "\n".join(lines)


def grid_lines(grid_at):
    """A source on a node of its own whose corners are breakpoints GRID_STEP apart from grid_at over the strobe
    and the decision."""
    count = round(GRID_SPAN / GRID_STEP)
    corners = " ".join(f"{index * GRID_STEP * 1e9:g}n {index % 2}" for index in range(count + 1))
    return "\n".join([f".param grid_at = {grid_at!r}", f"vgrid grid 0 pwl({corners}) td={{grid_at}}",
                      "rgrid grid 0 1meg"])


def compare_part(held, held_end, centre, span, steps, strobe=None):
    """A bisection on trial, each trial a short run from late AZ through the decision, read STROBE_MARGIN after
    the strobe. Without a strobe time, the first trial runs to the end of COMPARE with a tighter truncation error,
    finds the strobe and checks that the decision read early is the one at the end, and the step grid moves onto
    the strobe for the later trials."""
    if strobe is None:
        grid, stop = 1.0, ["let strobe_at = 0", "let stop = read_c"]
        first = f"""  if step = 0
    option trtol={FIRST_TRTOL}
    tran {FIRST_STEP} $&stop 0 {FIRST_STEP}
    option trtol={TRTOL}
    meas tran strobe_at when v(xdet.strobe_b)=$&half fall=1
    let stop = strobe_at + {STROBE_MARGIN!r}
    let grid_at = strobe_at - {GRID_BEFORE!r}
    alterparam grid_at = $&grid_at
    meas tran slope_early find v(slope_n) at=$&stop
  else
    tran {COMPARE_STEP} $&stop 0 {COMPARE_STEP}
  end
"""
        check = """  if step = 0
    if slope_early > half
      if slope < half
        let early_differs = 1
      end
    else
      if slope > half
        let early_differs = 1
      end
    end
  end
"""
    else:
        grid, stop = strobe - GRID_BEFORE, [f"let strobe_at = {strobe!r}", f"let stop = strobe_at + {STROBE_MARGIN!r}"]
        first = f"  tran {COMPARE_STEP} $&stop 0 {COMPARE_STEP}\n"
        check = ""
    lines = [grid_lines(grid), ".control", f"save v(slope_n) v({held}) v(xdet.strobe_b) v(xdet.op) v(xdet.on)",
             "let half = vdd_c / 2", f"let low = {centre - span!r}", f"let high = {centre + span!r}",
             "let moved_low = 0", "let moved_high = 0", "let unresolved = 0", "let early_differs = 0", *stop,
             "let step = 0"]
    loop = f"""while step < {steps}
  let trial = (low + high) / 2
  if step > 0
    alterparam trial = $&trial
    reset
  end
{first}  let last = length(v(slope_n)) - 1
  let start_gap = v({held})[0] + trial - {held_end!r}
  let slope = v(slope_n)[last]
  if abs(v(xdet.op)[last] - v(xdet.on)[last]) < half
    let unresolved = unresolved + 1
  end
{check}  if slope > half
    let low = trial
    let moved_low = 1
  else
    let high = trial
    let moved_high = 1
  end
  let step = step + 1
end"""
    report = [f"print {name}" for name in ("start_gap", "strobe_at", "unresolved", "early_differs", "low", "high",
                                           "moved_low", "moved_high")]
    return "\n".join(lines + [loop] + report + draw_lines() + [".endc"])


# READINGS

def draws(texts):
    """The values drawn by the mismatch models as the decks printed them, checked to be one draw."""
    found = {}
    for text in texts:
        for name in DRAW:
            words = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
            if not words:
                raise st.SimulationError(f"a deck printed no {name}")
            found.setdefault(name, set()).update(words)
    split = {name: sorted(words) for name, words in found.items() if len(words) != 1}
    if split:
        raise st.SimulationError(f"the decks of one run drew different mismatch: {split}")
    return {name: float(words.pop()) for name, words in found.items()}


def window_result(text):
    """(low, high, moved_low, moved_high, strobe_at) of one compare deck, the bracket in volts of trial."""
    found = st.values(text)
    names = ("start_gap", "strobe_at", "unresolved", "early_differs", "low", "high", "moved_low", "moved_high")
    missing = [name for name in names if name not in found]
    if missing:
        raise st.SimulationError(f"the compare printed no {', '.join(missing)}")
    if abs(found["start_gap"]) > START_TOLERANCE:
        raise st.SimulationError(f"the compare started {found['start_gap'] * 1e9:.1f} nV away from the hold's end")
    if found["unresolved"] != 0:
        raise st.SimulationError(f"the latch had not resolved at the read time in {found['unresolved']:.0f} trials")
    if found["early_differs"] != 0:
        raise st.SimulationError("the decision after the strobe differs from the one at the end of COMPARE")
    if not 0 < found["strobe_at"] < 2e-6:
        raise st.SimulationError(f"no strobe in the compare (strobe_at = {found['strobe_at']})")
    return found["low"], found["high"], found["moved_low"] > 0.5, found["moved_high"] > 0.5, found["strobe_at"]


def search(window, centre, span, steps):
    """The error at the flip, from window(centre, span, steps) -> (low, high, moved_low, moved_high). A window
    whose bisection never leaves one edge is searched again once over RETRY_SPAN either side of zero, so an error
    beyond the first window is measured rather than clipped at its edge."""
    low, high, moved_low, moved_high = window(centre, span, steps)
    if not (moved_low and moved_high):
        low, high, _, _ = window(0.0, RETRY_SPAN, RETRY_STEPS)
    return (low + high) / 2


def worst(errors):
    """(level, error) of the largest error magnitude."""
    if not errors:
        raise st.SimulationError("no TEST level was measured")
    return max(errors.items(), key=lambda item: abs(item[1]))


# RUN

class Compare:
    """The compare decks of one TEST level, all starting from that level's node voltages at the end of the hold."""

    def __init__(self, run, name, plates, driven):
        self.run, self.name, self.plates, self.driven = run, name, plates, driven
        self.nodes, _ = st.last_row(run.folder / f"hold_{name}.txt")
        self.tries = 0

    def __call__(self, centre, span, steps):
        self.tries += 1
        path = self.run.folder / f"compare_{self.name}_{self.tries}.sp"
        held = self.plates[0]
        part = "\n".join([start_lines(self.nodes, self.plates, self.driven, centre),
                          compare_part(held, self.nodes[held], centre, span, steps, self.run.strobe)])
        path.write_text(self.run.deck(part, "{tcmp - lead}", LEVELS[self.name]))
        text = st.run(path, self.run.folder, minutes=10)
        self.run.texts.append(text)
        low, high, moved_low, moved_high, self.run.strobe = window_result(text)
        return low, high, moved_low, moved_high


class Run:
    def __init__(self, template, folder, header, cells):
        self.template, self.folder, self.header, self.cells = template, folder, header, cells
        self.texts = []
        self.strobe = None

    def deck(self, part, origin="0", level=0):
        return deck(self.template, self.header, self.cells, part, origin, level)

    def measure(self, levels, span, steps):
        """{level: error in volts}, the first level searched over span either side of zero and each later one
        around the result of the one before."""
        plates = hold_plates(self.cells, detector_instance(self.template))
        driven = driven_nodes(self.template)
        hold = self.folder / "hold.sp"
        hold.write_text(self.deck(hold_part(levels), level=LEVELS[levels[0]]))
        self.texts.append(st.run(hold, self.folder, minutes=10))

        errors = {}
        centre = 0.0
        for index, name in enumerate(levels):
            window = Compare(self, name, plates, driven)
            if index == 0:
                errors[name] = search(window, centre, span, steps)
            else:
                errors[name] = search(window, centre, FOLLOW_SPAN, FOLLOW_STEPS)
            centre = errors[name]
        draws(self.texts)
        return errors


def main():
    parser = argparse.ArgumentParser(description="Slope detector error: a long hold, then compares from its end")
    parser.add_argument("template", type=Path)
    parser.add_argument("--test", default="low,high", help="TEST levels, low and/or high, the first searched widest")
    parser.add_argument("--span", type=float, default=128, help="uV either side of zero for the first level")
    parser.add_argument("--steps", type=int, default=6, help="bisection steps for the first level")
    args = parser.parse_args()
    levels = args.test.split(",")
    if any(level not in LEVELS for level in levels) or len(set(levels)) != len(levels):
        parser.error(f"--test takes low and/or high, not '{args.test}'")
    try:
        folder, header, cells = st.signoff_setting(f"signoff sim signoff/kelvin_crest.toml {args.template.stem}")
        errors = Run(args.template.read_text(), folder, header, cells).measure(levels, args.span * 1e-6, args.steps)
    except (st.SimulationError, OSError) as failure:
        print(f"detector bench failed: {failure}", file=sys.stderr)
        return 1
    for name, error in errors.items():
        print(f"error_test_{name}_uv = {error * 1e6:.1f}")
    print(f"error_uv = {abs(worst(errors)[1]) * 1e6:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
