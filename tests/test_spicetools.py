import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicetools as st


# SIGN FLIP

def test_flip_is_first_negative_code():
    deltas = {code: 235e-6 * (15.5 - code) for code in range(32)}
    assert st.flip_code(deltas) == 16


def test_flip_ignores_later_positive_codes():
    deltas = {0: 1e-3, 1: -1e-6, 2: 1e-3, 3: -1e-3}
    assert st.flip_code(deltas) == 1


def test_flip_at_code_zero_and_none():
    assert st.flip_code({0: -1e-6, 1: -2e-6}) == 0
    assert st.flip_code({0: 1e-6, 1: 2e-6}) is None


@pytest.mark.parametrize("deltas", [{0: 1e-6, 2: -1e-6}, {1: -1e-6}, {0: 1e-6, 1: math.nan}])
def test_flip_refuses_a_broken_sweep(deltas):
    with pytest.raises(st.SimulationError):
        st.flip_code(deltas)


# THERMAL RC

def test_heat_at_tau_multiples():
    assert st.heat(0, 0.306, 80e-3) == pytest.approx(30.04, abs=0.01)
    assert st.heat(0, 0.1, 20e-3) == pytest.approx(10 * (1 - math.exp(-1)), rel=1e-9)
    assert st.heat(5.0, 0.0, 20e-3) == pytest.approx(5 * math.exp(-1), rel=1e-9)


def test_cool_and_ambient_clamp():
    assert st.cool(30.0, 80e-3) == pytest.approx(30 * math.exp(-4), rel=1e-9)
    assert st.trim_ambient(-40) == 20 and st.trim_ambient(100) == 35 and st.trim_ambient(27) == 27


# MIM CHARGE

def test_cmim_ratio_from_known_coefficients():
    tc = (3.6e-6, 2e-9, 27.0)
    expected = 1 / (1 + 3.6e-6 * 30 + 2e-9 * 900)
    assert st.cmim_ratio(27, 57, tc) == pytest.approx(expected, rel=1e-12)
    assert st.cmim_ratio(57, 27, tc) == pytest.approx(1 / expected, rel=1e-12)
    assert st.cmim_ratio(27, 57, tc) < 1


def test_cmim_card_of_the_kit():
    tc1, tc2, tnom = st.cmim_tc()
    assert tc1 == pytest.approx(3.6e-6) and tc2 == pytest.approx(2e-9) and tnom == 27


def test_cmim_card_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        st.cmim_tc(tmp_path)


# LOG PARSING

def test_values_takes_last_and_lowers_names():
    text = "noise line\nVREF = 1.2\nvref = 1.25e+00\nheater_w = 3.06e-01 \n"
    assert st.values(text) == {"vref": 1.25, "heater_w": 0.306}


def test_values_refuses_garbled_number():
    with pytest.raises(st.SimulationError):
        st.values("vref = 1.2.3\n")


def test_errors_found():
    assert st.errors("ok\nError: no such vector\n") == ["Error: no such vector"]
    assert st.errors("Warning: singular\n") == []


# HIERARCHY

NETLIST = """
.subckt top a b VSS
xin a mid VSS inner
xc1 mid VSS cap_cmim w=10u l=10u
.ends
.subckt inner p q VSS
xc2 p hold cap_cmim w=5u
+ l=5u
xr hold q VSS rppd w=1u l=2u
.ends
"""


def test_cmim_nodes_through_the_hierarchy():
    circuits = st.subcircuits(NETLIST)
    found = st.device_nodes(circuits, "top", "xdut", ["n1", "n2", "0"], "cap_cmim")
    assert sorted(found) == [("xdut.xc1", ["xdut.mid", "0"]), ("xdut.xin.xc2", ["n1", "xdut.xin.hold"])]


# WRDATA

def test_operating_point_pairs_take_the_values(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" a a a b a vdd#branch\n 1.0 1.0 1.0 0.3 1.0 -7e-4\n")
    assert st.last_row(path) == ({"a": 1.0, "b": 0.3}, {"vdd#branch": -7e-4})


def test_rows_refuse_short_unpaired_or_garbled(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" time a time b\n")
    with pytest.raises(st.SimulationError):
        st.last_row(path)
    path.write_text(" time a time b\n 0 1.0 0\n")
    with pytest.raises(st.SimulationError):
        st.last_row(path)
    path.write_text(" time a b\n 0 1.0 2.0\n")
    with pytest.raises(st.SimulationError):
        st.last_row(path)
    path.write_text(" time a time b\n 0 1.0 0 x\n")
    with pytest.raises(st.SimulationError):
        st.last_row(path)


def test_last_row_splits_nodes_and_branches(tmp_path):
    path = tmp_path / "end.txt"
    path.write_text(" time a time vsupply#branch\n 0 1.0 0 -1e-3\n 2e-8 0.5 2e-8 -93e-3\n")
    nodes, branches = st.last_row(path)
    assert nodes == {"a": 0.5} and branches == {"vsupply#branch": -93e-3}


# SETTING FROM SIGN-OFF

def signoff_files(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")


def test_setting_reads_files_and_numbers_in_order(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    folder, header, cells, temp, vdd = st.signoff_setting("test", ("TEMP", "VDD"))
    assert (folder, temp, vdd) == (tmp_path, -40.0, 3.3)
    assert header.startswith("* tt") and cells.startswith(".subckt a")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDDD"])
def test_setting_refuses_a_missing_variable(tmp_path, monkeypatch, missing):
    signoff_files(tmp_path, monkeypatch)
    monkeypatch.delenv(missing, raising=False)
    with pytest.raises(st.SimulationError, match=missing):
        st.signoff_setting("test", ("VDD", "VDDD"))


def test_setting_refuses_a_garbled_number(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3 V")
    with pytest.raises(ValueError):
        st.signoff_setting("test", ("VDD",))
