import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicetools as st
import logic


BENCH_LOG = """FAIL EN low in HOLD: heater off at once (HOLD, code 16, lad 0, done 0, slope 0, at 82.1 ms)
FAIL TM rising in AZ: DONE kept (IDLE, code 16, lad 20, done 1, slope 0, at 190.4 ms)
failures = 2
tb/controller_bench.sv:477: $finish called at 556263000000 (1ps)
"""


def test_known_log():
    assert logic.figure(BENCH_LOG, "failures") == 2
    assert logic.figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_two_figures_in_either_order():
    first = "failures = 3\nreset_unknowns = 1\n"
    second = "reset_unknowns = 1\nfailures = 3\n"
    for text in (first, second):
        assert logic.figure(text, "failures") == 3
        assert logic.figure(text, "reset_unknowns") == 1


@pytest.mark.parametrize("text", ["", "FAIL bench time-out at 60.0 s\n", "reset_unknowns = 0\n"])
def test_missing_line_fails(text):
    with pytest.raises(st.SimulationError):
        logic.figure(text, "failures")


@pytest.mark.parametrize("text", ["failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures =\n",
                                  "failures = 1\nfailures = 0\n"])
def test_garbled_or_repeated_line_fails(text):
    with pytest.raises(st.SimulationError):
        logic.figure(text, "failures")
