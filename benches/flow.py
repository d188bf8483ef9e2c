import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"
CORNER_LIBS = {
    "slow": PLATFORM_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = "trim_ctrl"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FLOW_MINUTES = 60
STA_MINUTES = 5

# One corner a session, so that no clock latency mixes the two corners.
STA_SCRIPT = """\
if {{[catch {{
  read_liberty {lib}
  read_verilog {netlist}
  link_design {design}
  read_spef {spef}
  set ::clock_tree_built 1
  read_sdc {sdc}
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  puts "setup_slack [worst_slack -max]"
  puts "hold_slack [worst_slack -min]"
}} message]}} {{
  puts "sta_error: $message"
  exit 1
}}
exit 0
"""


class FlowError(RuntimeError):
    pass


# REPORT PARSERS

def number(word, what):
    if not re.fullmatch(NUMBER, word):
        raise FlowError(f"{what}: '{word}' is not a number")
    value = float(word)
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowError(f"{what}: {word} is no finite figure")
    return value


def route_violations(log):
    """Violations left by the last pass of the detailed router."""
    if "DRT-0198" not in log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("the route log has no violation count")
    value = number(counts[-1], "route violations")
    if value != int(value) or value < 0:
        raise FlowError(f"route violations: {counts[-1]} is not a count")
    return int(value)


def design_area(log):
    """Standard cell area from the final report, in um^2."""
    areas = re.findall(r"^Design area (\S+) um\^2", log, re.M)
    if not areas:
        raise FlowError("the final report has no design area")
    return number(areas[-1], "design area")


def slacks(output):
    """Setup and hold slack, in ns, from one corner's timing session."""
    if re.search(r"^(sta_error|Error|\[ERROR)", output, re.M):
        raise FlowError("the timing session failed:\n" + output.strip())
    found = {}
    for name in ("setup_slack", "hold_slack"):
        words = re.findall(rf"^{name} (\S+)\s*$", output, re.M)
        if len(words) != 1:
            raise FlowError(f"the timing session printed {len(words)} values of {name}")
        found[name] = number(words[0], name)
    return found["setup_slack"], found["hold_slack"]


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


# FLOW

def run_flow(work):
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            status = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes") from None
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr)
    if status != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with exit {status} (log in {log}):\n{tail}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def time_corner(work, results, corner):
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef, CORNER_LIBS[corner]):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(lib=CORNER_LIBS[corner], netlist=netlist, design=DESIGN, spef=spef,
                                        sdc=ROOT / "flow/constraint.sdc"))
    try:
        result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=ROOT, capture_output=True,
                                text=True, timeout=STA_MINUTES * 60)
    except FileNotFoundError:
        raise FlowError("sta is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at the {corner} corner ran past {STA_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(output)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with exit {result.returncode}:\n{output.strip()}")
    return slacks(output)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    stage = Path("ihp-sg13g2") / DESIGN / "base"
    logs, results = work / "logs" / stage, work / "results" / stage
    violations = route_violations(read(logs / "5_2_route.log"))
    area = design_area(read(logs / "6_report.log"))

    timed = {corner: time_corner(work, results, corner) for corner in CORNER_LIBS}
    for corner, (setup, hold) in timed.items():
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup for setup, _ in timed.values()):.4f}")
    print(f"hold_slack_ns = {worst(hold for _, hold in timed.values()):.4f}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
