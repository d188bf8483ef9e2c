import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import extracted


SCHEMATIC = """.subckt core VDD VSS n1 n3
xq1 e e VSS VSS npn13G2 selft=0
xq2 e e VSS VSS npn13G2 selft=0
.ends core
"""

STRIPS = ["X0 n1 n2 VSS rppd l=10u w=1u", "X1 n2 n3 VSS rppd l=10u w=1u"]

CAPACITORS = [
    "Rfloat0 b0 0 1e15",
    "Rfloat1 b1 0 1e15",
    "Cw0 b0 VSS 1e-14",
    "Cw1 b0 n1 1e-16",
    "Cw2 b0 n2 1e-16",
    "Cw3 b1 n2 2e-16",
    "Cw4 b1 n3 2e-16",
    "Cw5 b0 b1 1e-15",
    "Cw6 b1 VSS 2e-14",
    "Cw7 n1 n3 2e-15",
    "Cw8 n3 n1 1e-15",
    "Cw9 b0 n3 1e-18",
]

UNITS = ["X2 e e VSS VSS npn13g2 nx=1", "X3 VSS VSS VSS VSS npn13g2 nx=1"]


def netlist(strips=STRIPS, capacitors=CAPACITORS, units=UNITS):
    return "\n".join(["* core, extracted by Magic", ".subckt core VDD VSS n1 n3", *strips, *units, *capacitors,
                      ".ends core"]) + "\n"


def capacitances(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            found[tuple(sorted(fields[1:3]))] = float(fields[3])
    return found


# RESISTOR BODIES

@pytest.mark.parametrize("strips", [STRIPS, STRIPS[::-1]])
def test_bodies_fold_onto_their_own_strips(strips):
    # b0 also sees the far head of X1, more weakly than its own
    text, _ = extracted.transform(netlist(strips=strips), SCHEMATIC)
    found = capacitances(text)
    expected = {
        ("VSS", "n1"): 5e-15,
        ("VSS", "n2"): 15e-15,
        ("VSS", "n3"): 10e-15,
        ("n1", "n2"): 0.35e-15,
        ("n2", "n3"): 0.4505e-15,
        ("n1", "n3"): 3.2505e-15,
    }
    assert found.keys() == expected.keys()
    for pair, value in expected.items():
        assert found[pair] == pytest.approx(value, rel=1e-6)
    assert "Rfloat" not in text and " b0 " not in text


def test_report_counts_what_was_lost():
    _, report = extracted.transform(netlist(), SCHEMATIC)
    assert "2 resistor bodies folded" in report
    assert "0.034 pF of 0.035 pF" in report


def test_body_without_a_strip_fails():
    capacitors = CAPACITORS + ["Rfloat2 b2 0 1e15", "Cw10 b2 VSS 1e-15"]
    with pytest.raises(SystemExit):
        extracted.transform(netlist(capacitors=capacitors), SCHEMATIC)


def test_strip_without_a_body_fails():
    strips = STRIPS + ["X4 n3 n4 VSS rppd l=10u w=1u"]
    with pytest.raises(SystemExit):
        extracted.transform(netlist(strips=strips), SCHEMATIC)


# NPN UNITS

def test_units_take_the_schematic_switch_and_dummies_go():
    text, _ = extracted.transform(netlist(), SCHEMATIC)
    assert "X2 e e VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X3 " not in text


def test_schematic_with_mixed_switches_fails():
    schematic = SCHEMATIC.replace("xq2 e e VSS VSS npn13G2 selft=0", "xq2 e e VSS VSS npn13G2")
    with pytest.raises(SystemExit):
        extracted.transform(netlist(), schematic)
