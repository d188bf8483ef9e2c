import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicetools as st
import startup_offset


SCHEMATIC = """.subckt bgr_core VDD VSS vref ptat gate
xpt tail vbp VDD VDD sg13_hv_pmos w=8u l=10u
xp1 o1 ptat tail tail sg13_hv_pmos w=120u l=10u ng=12
xp2 d2 a tail tail sg13_hv_pmos w=120u l=10u ng=12
.ends bgr_core
"""

# an extraction names fingers by number and may list a drain and source either way round
EXTRACTED = """.subckt bgr_core VDD VSS vref ptat gate
X49 tail a d2 tail sg13_hv_pmos ad=3.4p w=10u l=10u
X54 o1 ptat tail tail sg13_hv_pmos ad=3.4p w=10u l=10u
X55 tail ptat o1 tail sg13_hv_pmos ad=3.4p w=10u l=10u
X56 o1 ptat tail tail sg13_hv_nmos ad=3.4p w=10u l=10u
X57 d2 ptat tail tail sg13_hv_pmos ad=3.4p w=10u l=10u
.ends bgr_core
"""


# PAIR DEVICES

def test_schematic_pair_half_is_one_device():
    assert startup_offset.pair_devices(SCHEMATIC) == ["xp1"]


def test_extracted_fingers_are_all_found():
    assert startup_offset.pair_devices(EXTRACTED) == ["x54", "x55"]


def test_netlist_without_the_pair_fails():
    with pytest.raises(st.SimulationError):
        startup_offset.pair_devices(SCHEMATIC.replace("xp1 o1 ptat", "xp1 o1 a"))
    with pytest.raises(st.SimulationError):
        startup_offset.pair_devices(SCHEMATIC.replace("bgr_core", "other_core"))


# DECK

TEMPLATE = """title
.include ../analog/kelvin_crest.spice
.include pins_idle.inc
.control
* OFFSET IN THE MACRO
tran 1u 1m
* OFFSET IN THE REFERENCE
.endc
"""


def test_deck_shifts_every_finger_of_both_cores():
    text = startup_offset.deck(TEMPLATE, "* header", "* cells", ["x54", "x55"], -2e-3)
    for path in ("xdut.xcore", "xref"):
        for device in ("x54", "x55"):
            assert f"alter @n.{path}.{device}.nsg13_hv_pmos[delvto] = -0.002" in text
    assert ".param vos=-0.002" in text
    assert f".include {startup_offset.TOP}" in text
    assert text.index("alter @n.xdut.xcore") < text.index("tran") < text.index("alter @n.xref")


def test_deck_without_a_marker_fails():
    with pytest.raises(st.SimulationError):
        startup_offset.deck(TEMPLATE.replace("* OFFSET IN THE REFERENCE\n", ""), "", "", ["xp1"], 2e-3)


# WORST SIGN

def test_worst_sign_in_both_orders():
    assert startup_offset.worst({"positive": 66.7, "negative": 0.02}) == ("positive", 66.7)
    assert startup_offset.worst({"negative": 66.7, "positive": 0.02}) == ("negative", 66.7)


def test_one_sign_alone_fails():
    with pytest.raises(st.SimulationError):
        startup_offset.worst({"positive": 0.02})
