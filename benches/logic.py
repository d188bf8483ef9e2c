import os
import re
import subprocess
import sys
from pathlib import Path

import spicetools as st

ROOT = st.ROOT
RTL = ["rtl/trim_ctrl.sv"]

# name, top files, figure
TESTS = (
    ("controller_bench", ["tb/controller_bench.sv", "model/kelvin_crest_model.sv"], "failures"),
    ("controller_reset", ["tb/controller_reset.sv"], "reset_unknowns"),
)


def figure(text, name):
    """The count on the one line 'name = N' of a log. A missing, repeated or garbled line is an error."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise st.SimulationError(f"the log has no '{name} =' line")
    if len(lines) > 1:
        raise st.SimulationError(f"the log has {len(lines)} '{name} =' lines")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise st.SimulationError(f"'{lines[0]}' has no count")
    return int(match[1])


def run(command, log, minutes):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise st.SimulationError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise st.SimulationError(f"{' '.join(command)} ran over {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise st.SimulationError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name, files, count in TESTS:
        image = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), *files, *RTL], folder / f"{name}_compile.log", 2)
        text = run(["vvp", "-n", str(image)], folder / f"{name}.log", 10)
        print(f"{count} = {figure(text, count)}")


if __name__ == "__main__":
    try:
        main()
    except st.SimulationError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
