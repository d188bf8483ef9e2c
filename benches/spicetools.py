import math
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"timestep too small|no such command|Unable to open input file|^Too (few|many) parameters",
                    re.M)


class SimulationError(RuntimeError):
    pass


# NGSPICE OUTPUT

def values(text):
    """The lines 'name = number' of a log, last value of each name. A garbled number is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, word):
            raise SimulationError(f"'{line.strip()}' has no number")
        found[name] = float(word)
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def signoff_setting(bench, names=()):
    """The run folder, header and cells that sign-off hands to a command bench, and the corner's values
    SIGNOFF_<NAME> for each of names, as floats."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        numbers = tuple(float(os.environ[f"SIGNOFF_{name}"]) for name in names)
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff ({bench})") from None
    return (folder, header, cells) + numbers


RUNNING = set()
RUNNING_LOCK = threading.Lock()


def run(deck, folder, minutes=20):
    """Run one deck in batch mode in its own folder and return its log; any error raises."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
    with RUNNING_LOCK:
        RUNNING.add(process)
    try:
        text, _ = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise SimulationError(f"{deck} ran out of its {minutes} minutes") from None
    finally:
        with RUNNING_LOCK:
            RUNNING.discard(process)
    log.write_text(text)
    if process.returncode != 0 or errors(text):
        found = errors(text) or [f"exit code {process.returncode}"]
        raise SimulationError(f"{deck}: {found[0]} (see {log})")
    return text


def stop_all():
    """End every ngspice run that this process started and that still runs, so that a failure in one thread does
    not leave the others simulating."""
    with RUNNING_LOCK:
        for process in RUNNING:
            process.kill()


# SPICE HIERARCHY

def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a netlist, names in lower case."""
    found, inside = {}, None
    joined = re.sub(r"\n\+", " ", text)
    for raw in joined.splitlines():
        line = re.sub(r"[;$].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        words = [word for word in re.split(r"\s+", line) if "=" not in word and word.lower() != "params:"]
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:]], [])
        elif first.startswith(".ends"):
            inside = None
        elif inside and first[0] == "x":
            found[inside][1].append((first, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def device_nodes(circuits, model, instance, nodes, kind, grounds=("0", "vss", "gnd")):
    """Full ngspice node names (instance.sub.node) of every instance of kind below one instance of model."""
    found = []
    ports, elements = circuits[model]
    mapping = dict(zip(ports, nodes))

    def name(node):
        if node in mapping:
            return mapping[node]
        return node if node in grounds else f"{instance}.{node}"

    for child, child_nodes, child_model in elements:
        full = [name(node) for node in child_nodes]
        if child_model == kind:
            found.append((f"{instance}.{child}", full))
        elif child_model in circuits:
            found += device_nodes(circuits, child_model, f"{instance}.{child}", full, kind, grounds)
    return found


# KIT FACTS

def cmim_tc(pdk_root=None):
    """TC1, TC2 and TNOM of the kit's MIM capacitor, read from its model card."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (root / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib").read_text()
    card = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", text, re.I)
    if not card:
        raise SimulationError("the kit's cmim_core card was not found")
    fields = {key.upper(): float(value) for key, value in re.findall(rf"(\w+)=({NUMBER})", card[1])}
    return fields["TC1"], fields["TC2"], fields["TNOM"]


def cmim_ratio(cold, hot, tc=None):
    """C(cold)/C(hot): the factor on a MIM capacitor's voltage when its charge is carried from cold to hot."""
    tc1, tc2, tnom = tc or cmim_tc()

    def scale(temp):
        return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2

    return scale(cold) / scale(hot)


# THERMAL RC

R_TH = 100.0    # K/W
TAU = 20e-3     # s


def heat(rise, power, seconds, r_th=R_TH, tau=TAU):
    """Die temperature above ambient after heating for seconds from rise."""
    decay = math.exp(-seconds / tau)
    return rise * decay + r_th * power * (1 - decay)


def cool(rise, seconds, tau=TAU):
    return rise * math.exp(-seconds / tau)


def trim_ambient(temp, low=20.0, high=35.0):
    return min(max(temp, low), high)


# SIGN FLIP

def flip_code(deltas):
    """The first code, counting up from 0, whose VREF change over the heat step is negative.

    deltas maps each code to VREF(hot) - VREF(cold). None when no code flips; every code must be there."""
    codes = sorted(deltas)
    if codes != list(range(len(codes))):
        raise SimulationError(f"the sweep has codes {codes}, not 0 to {len(codes) - 1}")
    for code in codes:
        if not math.isfinite(deltas[code]):
            raise SimulationError(f"code {code} has no VREF change")
        if deltas[code] < 0:
            return code
    return None


def wrdata_row(path, index):
    """({node: volts}, {branch: amps}) of one row of an ngspice wrdata file written with wr_vecnames.

    wrdata writes each vector beside its scale (time in a transient, the first vector in an operating point), so
    the file holds pairs of columns, and only the second of each pair is read."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} has no data")
    names, words = lines[0].split(), lines[1:][index].split()
    if len(names) != len(words) or len(names) % 2:
        raise SimulationError(f"{path}: {len(names)} names but {len(words)} values, not in pairs")
    nodes, branches = {}, {}
    for name, word in zip(names[1::2], words[1::2]):
        if not re.fullmatch(NUMBER, word):
            raise SimulationError(f"{path}: '{word}' is not a number")
        (branches if "#" in name else nodes)[name.lower()] = float(word)
    return nodes, branches


def last_row(path):
    return wrdata_row(path, -1)
