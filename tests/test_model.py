import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model
import spicetools as st


# BOX TC

def grid(law, low=-40, high=100):
    return [(temp, law(temp)) for temp in range(low, high + 1)]


def test_box_tc_of_a_straight_line():
    assert model.box_tc_ppm(grid(lambda t: 1.2 * (1 + 20e-6 * (t - 27)))) == pytest.approx(20.0, rel=1e-9)
    assert model.box_tc_ppm(grid(lambda t: 1.2 * (1 - 20e-6 * (t - 27)))) == pytest.approx(20.0, rel=1e-9)


def test_box_tc_of_a_bow():
    # a parabola with its top at 30 C: from 1.2 V down 0.5 uV/K^2 * 70^2 at both ends
    found = model.box_tc_ppm(grid(lambda t: 1.2 - 0.5e-6 * (t - 30) ** 2))
    nominal = 1.2 - 0.5e-6 * 3 ** 2
    assert found == pytest.approx(0.5e-6 * 70 ** 2 / (nominal * 140) * 1e6, rel=1e-9)


@pytest.mark.parametrize("points", [[], [(27, 1.2)], [(27, 1.2), (28, float("nan"))], [(26, 1.2), (28, 1.2)],
                                    [(27, -1.2), (28, 1.2)]])
def test_box_tc_refuses_broken_grids(points):
    with pytest.raises(st.SimulationError):
        model.box_tc_ppm(points)


def test_box_grid_from_the_harness():
    found = {f"vref_box_{index}": 1.2 + index * 1e-6 for index in range(141)}
    points = model.box_grid(found)
    assert points[0] == (-40, 1.2) and points[-1][0] == 100 and len(points) == 141
    del found["vref_box_70"]
    with pytest.raises(st.SimulationError):
        model.box_grid(found)


def test_worst_in_both_orders():
    low, high = {"box": 9.0, "ambient": "20"}, {"box": 31.0, "ambient": "35"}
    assert model.worst([low, high], "box") is high
    assert model.worst([high, low], "box") is high
    with pytest.raises(st.SimulationError):
        model.worst([], "box")


def test_range_failures():
    assert model.range_failure(0, 0) and model.range_failure(31, 1)
    assert not model.range_failure(0, 1) and not model.range_failure(31, 0) and not model.range_failure(16, 0)


# LADDER AND CORE LAW

def test_ladder_nodes_in_both_netlists():
    extracted = ".subckt bgr_core VDD\nX10 VSS xr2b_s0 VSS rppd\nX11 xr2b_s4 c4 xr2b_s3 VSS nmos\n.ends bgr_core\n"
    schematic = ".subckt bgr_core VDD\nxr2b ptat VSS c0 c1 c2 c3 c4 VSS trim_ladder\n.ends bgr_core\n"
    assert model.ladder_nodes(extracted)[0] == "xcore.xr2b_s4"
    assert model.ladder_nodes(schematic) == [f"xcore.xr2b.s{bit}" for bit in (4, 3, 2, 1, 0)]
    with pytest.raises(st.SimulationError):
        model.ladder_nodes(".subckt other a\n.ends\n")


def row(temp, code, vref, ptat, levels, tap=None, leg=1.1e-6):
    nodes = [f"xcore.xr2b_s{bit}" for bit in (4, 3, 2, 1, 0)]
    found = {"temp-sweep": temp, "v(code)": code, "v(vref)": vref, "v(ptat)": ptat,
             "v(tap)": vref * (1 - 110e-6) if tap is None else tap, "i(vleg)": leg}
    found.update({f"v({node})": level for node, level in zip(nodes, levels)})
    return found, nodes


def test_ladder_point_reads_segments_bit_zero_first():
    # fixed part 0.5 V, segments of 16, 8, 4, 2 and 1 mV from s4 down
    levels = [0.031, 0.015, 0.007, 0.003, 0.001]
    found, nodes = row(27.0, 0, 1.2, 0.531, levels)
    point = model.ladder_point(found, nodes)
    assert point["segments"] == pytest.approx([0.002, 0.004, 0.008, 0.016, 0.032])
    assert point["ratio"] == pytest.approx(0.531 / 0.5)
    assert point["tap"] == pytest.approx(110e-6)
    found["v(xcore.xr2b_s4)"] = 0.6
    with pytest.raises(st.SimulationError):
        model.ladder_point(found, nodes)


def synthetic_points(k=1.25, heater_leg=1.0e-6):
    """Points of a core whose VREF is level(T) + k * ptat(T) / ratio, with segments that drift with temperature."""
    def level(temp):
        return 0.5 + 1e-3 * temp

    def ptat(temp):
        return 0.6 - 2e-3 * (temp - 27)

    def segments(temp, code):
        open_segments = [0.0044 * 2 ** bit * (1 + 1e-5 * temp) for bit in range(5)]
        closed = [3e-5 * 2 ** bit * (1 + 3e-3 * temp) for bit in range(5)]
        return [closed[bit] if (code >> bit) & 1 else open_segments[bit] for bit in range(5)]

    points = []
    temps = [(-40.0, 0), (-20.0, 31), (0.0, 0), (20.0, 31), (40.0, 0), (60.0, 31), (80.0, 0), (100.0, 31),
             (27.0, 0), (27.001, 31)]
    for temp, code in temps:
        found = segments(temp, code)
        ratio = 1 + sum(found)
        points.append({"temp": temp, "code": code, "ptat": ptat(temp), "ratio": ratio, "segments": found,
                       "vref": level(temp) + k * ptat(temp) / ratio, "tap": 112e-6,
                       "leg": heater_leg * (level(temp) + k * ptat(temp) / ratio) / 1.2})
    return points, level, ptat, segments


def test_core_parameters_recover_a_known_core():
    points, level, ptat, segments = synthetic_points()
    model.check_points(points)
    table, tap = model.core_parameters(points, 1e5, 3.3)
    assert tap == pytest.approx(112e-6)
    for index, temp in enumerate(model.FIT_TEMPS):
        # the 27 C pair is 1 mK apart, which leaves K about 1e-5 off
        assert table["level_v"][index] == pytest.approx(level(temp), abs=2e-5)
        assert table["gain_v"][index] == pytest.approx(1.25 * ptat(temp), rel=1e-4)
        for bit in range(5):
            assert table[f"open_{bit}"][index] == pytest.approx(segments(temp, 0)[bit], rel=1e-9)
            assert table[f"closed_{bit}"][index] == pytest.approx(segments(temp, 31)[bit], rel=1e-9)
        open_vref = level(temp) + 1.25 * ptat(temp) / (1 + sum(segments(temp, 0)))
        assert table["heater_w"][index] == pytest.approx(3.3 * 1e5 * 1e-6 * open_vref / 1.2, rel=1e-6)


def test_core_parameters_need_the_room_pair():
    points = [point for point in synthetic_points()[0] if point["temp"] != 27.001]
    with pytest.raises(st.SimulationError):
        model.core_parameters(points, 1e5, 3.3)


def test_check_points_refuses_wrong_codes_and_dead_cores():
    points = synthetic_points()[0]
    points[1]["code"] = 0
    with pytest.raises(st.SimulationError):
        model.check_points(points)
    points = synthetic_points()[0]
    points[0]["vref"] = 0.35
    with pytest.raises(st.SimulationError):
        model.check_points(points)


def test_quadratic_fit_known_answer():
    fit = model.quadratic([-40, 0, 27, 40, 80], [1 + 2e-3 * t - 3e-6 * t * t for t in (-40, 0, 27, 40, 80)])
    assert fit(100) == pytest.approx(1 + 0.2 - 3e-2, rel=1e-12)
    with pytest.raises(st.SimulationError):
        model.quadratic([0, 1], [1, 2])


# FILES

def test_read_table(tmp_path):
    (tmp_path / "sweep.txt").write_text(" temp-sweep v(vref)\n-4.0e+01 1.1e+00\n 0.0e+00 1.2e+00\n")
    rows = model.read_table(tmp_path / "sweep.txt")
    assert rows == [{"temp-sweep": -40.0, "v(vref)": 1.1}, {"temp-sweep": 0.0, "v(vref)": 1.2}]


@pytest.mark.parametrize("text", ["", " temp-sweep v(vref)\n", " temp-sweep v(vref)\n0 1.2 3\n",
                                  " temp-sweep v(vref)\n0 nan\n", " temp-sweep v(vref)\n0 1,2\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(st.SimulationError):
        model.read_table(tmp_path / "sweep.txt")


def test_read_table_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_table(tmp_path / "absent.txt")


SCALARS = {"tap_ratio": 1.1e-4, "cap_tc1": 3.6e-6, "cap_tc2": 2e-9, "cap_tnom_c": 27.0, "offset_v": 2e-5,
           "droop_v_per_s": 1e-4, "noise_v": 1.3e-4}


def flat_table(level=0.5, gain=0.75, open_ratio=(0.004, 0.008, 0.016, 0.032, 0.064), closed=1e-4):
    """A core that is the same at every fit temperature."""
    table = {"fit_temp_c": list(model.FIT_TEMPS), "level_v": [level] * 5, "gain_v": [gain] * 5, "heater_w": [0.3] * 5}
    for bit in range(5):
        table[f"open_{bit}"] = [open_ratio[bit]] * 5
        table[f"closed_{bit}"] = [closed * 2 ** bit] * 5
    return table


def test_parameter_text_order_and_refusals():
    text = model.parameter_text(flat_table(), SCALARS)
    names = [line.split()[0] for line in text.splitlines()]
    assert names == list(model.ROW_ORDER) + list(model.SCALARS) + ["end"]
    broken = flat_table()
    broken["gain_v"] = broken["gain_v"][:4]
    with pytest.raises(st.SimulationError):
        model.parameter_text(broken, SCALARS)
    with pytest.raises(st.SimulationError):
        model.parameter_text(flat_table(), dict(SCALARS, offset_v=float("nan")))


# DETECTOR

def test_detector_offset_known_answer():
    assert model.detector_offset(-1700.0 * 17e-6, -1700.0) == pytest.approx(17e-6, rel=1e-12)
    assert model.detector_offset(1700.0 * 17e-6, -1700.0) == pytest.approx(-17e-6, rel=1e-12)
    assert model.detector_offset(-0.03, 1500.0) == pytest.approx(-20e-6, rel=1e-12)


@pytest.mark.parametrize("reading, gain", [(-0.9, 1500.0), (float("nan"), 1500.0), (0.01, 20.0), (0.01, 3e5),
                                           (0.01, float("nan"))])
def test_detector_offset_refuses_dead_or_saturated_preamps(reading, gain):
    with pytest.raises(st.SimulationError):
        model.detector_offset(reading, gain)


def test_noise_per_corner():
    assert model.noise_sigma("tt") == pytest.approx(131.6e-6)
    with pytest.raises(st.SimulationError):
        model.noise_sigma("slow_hot")


# HARNESS

verilator = pytest.mark.skipif(shutil.which("verilator") is None, reason="Verilator is not installed")


@verilator
def test_harness_follows_the_ladder_law(tmp_path):
    (tmp_path / "parameters.txt").write_text(model.parameter_text(flat_table(), SCALARS))
    found = model.run_harness(model.harness(), [f"+parameters={tmp_path / 'parameters.txt'}", "+table_low=27",
                                                "+table_high=57"], tmp_path / "table.log")
    open_ratio = (0.004, 0.008, 0.016, 0.032, 0.064)
    for code in (0, 1, 16, 31):
        ratio = 1 + sum(1e-4 * 2 ** bit if (code >> bit) & 1 else open_ratio[bit] for bit in range(5))
        assert found[f"vref_low_{code}"] == pytest.approx(0.5 + 0.75 / ratio, abs=1e-9)
        assert found[f"vref_high_{code}"] == pytest.approx(0.5 + 0.75 / ratio, abs=1e-9)


@verilator
@pytest.mark.parametrize("edit", [lambda text: text.replace("gain_v", "gain"),
                                  lambda text: text.replace("offset_v 2.", "offset_v x"),
                                  lambda text: text.replace("end\n", ""),
                                  lambda text: "\n".join(text.splitlines()[:5])])
def test_harness_refuses_garbled_parameter_files(tmp_path, edit):
    (tmp_path / "parameters.txt").write_text(edit(model.parameter_text(flat_table(), SCALARS)))
    with pytest.raises(st.SimulationError):
        model.run_harness(model.harness(), [f"+parameters={tmp_path / 'parameters.txt'}", "+table_low=27",
                                            "+table_high=57"], tmp_path / "table.log")


@verilator
def test_harness_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(st.SimulationError):
        model.run_harness(model.harness(), [f"+parameters={tmp_path / 'absent.txt'}", "+table_low=27",
                                            "+table_high=57"], tmp_path / "table.log")
