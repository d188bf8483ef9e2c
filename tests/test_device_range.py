import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# HV MOS card ranges in um: L from 0.45 (NMOS) or 0.40 (PMOS) to 10, W from 0.30 to 10 a finger
LENGTH = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
FINGER_WIDTH = (0.30, 10.0)
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}


def microns(word):
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)(u|n|m|)", word)
    if not match:
        raise ValueError(f"'{word}' is not a length")
    return float(match[1]) * SCALE[match[2]]


def parameter_sets(text):
    """Each subcircuit's parameter values as its instances give them, defaults filled in: {name: [values, ...]}."""
    defaults, sets = {}, {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defaults[words[1]] = dict(word.split("=", 1) for word in words[2:] if "=" in word)
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        given = dict(word.split("=", 1) for word in words if "=" in word)
        name = next((word for word in reversed(words) if "=" not in word), None)
        if name in defaults and defaults[name]:
            sets.setdefault(name, []).append(defaults[name] | given)
    return {name: sets.get(name, [values]) for name, values in defaults.items() if values}


def substituted(text):
    """The netlist with each parametrised subcircuit's lines written out once for every set of values that an
    instance gives it. A parameter with no value is an error."""
    sets, lines, current = parameter_sets(text), [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        if "{" not in line:
            lines.append(line)
            continue
        for values in sets.get(current, [{}]):
            def value(match):
                if match[1] not in values:
                    raise ValueError(f"'{line.strip()}' has no value for {match[1]}")
                return values[match[1]]
            lines.append(re.sub(r"\{\s*(\w+)\s*\}", value, line))
    return "\n".join(lines)


def out_of_range(text):
    """(instance, reason) for every HV MOS line of a netlist outside its model's range."""
    found = []
    for line in substituted(text).splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in LENGTH), None)
        if model is None:
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in settings or "l" not in settings:
            raise ValueError(f"'{line.strip()}' has no w or l")
        length, width = microns(settings["l"]), microns(settings["w"])
        fingers = int(settings.get("ng", "1"))
        shortest, longest = LENGTH[model]
        if not shortest <= length <= longest:
            found.append((words[0], f"L = {length:g} um"))
        if not FINGER_WIDTH[0] <= width / fingers <= FINGER_WIDTH[1]:
            found.append((words[0], f"W = {width / fingers:g} um a finger"))
    return found


def test_every_block_in_range():
    found = {path.name: out_of_range(path.read_text()) for path in sorted((ROOT / "analog").glob("*.spice"))}
    assert {name: rows for name, rows in found.items() if rows} == {}


def test_long_device_is_caught():
    text = "xpw0 w1 VSS VDD VDD sg13_hv_pmos w=0.3u l=100u\n"
    assert out_of_range(text) == [("xpw0", "L = 100 um")]


def test_wide_finger_is_caught_and_fingers_share_width():
    text = "xpc_o vref cas d_o VDD sg13_hv_pmos w=12u l=1u\nxp1 o1 ptat tail tail sg13_hv_pmos w=120u l=10u ng=12\n"
    assert out_of_range(text) == [("xpc_o", "W = 12 um a finger")]


def test_short_nmos_is_caught_and_pmos_limit_differs():
    text = "xa d g s b sg13_hv_nmos w=1u l=0.4u\nxb d g s b sg13_hv_pmos w=1u l=0.4u\n"
    assert out_of_range(text) == [("xa", "L = 0.4 um")]


def test_parameters_follow_each_instance():
    text = """.subckt follower in out pair_l=10u
xmia out in tail VDD sg13_hv_pmos w=8u l={pair_l}
.ends follower
xa a b follower
xb a b follower pair_l=20u
"""
    assert out_of_range(text) == [("xmia", "L = 20 um")]
    assert out_of_range(text.replace("pair_l=20u", "pair_l=2u")) == []


def test_garbled_length_fails():
    with pytest.raises(ValueError):
        out_of_range("xa d g s b sg13_hv_nmos w=1u l=abc\n")
    with pytest.raises(ValueError):
        out_of_range("xa d g s b sg13_hv_nmos w=1u\n")
    with pytest.raises(ValueError):
        out_of_range(".subckt f a width=1u\nxa d g s b sg13_hv_nmos w={width} l={length}\n.ends f\n")
