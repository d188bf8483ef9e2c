import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector
import spicetools as st


TEMPLATE = """kelvin-crest detector template
.param origin = 0
.param test_level = 0
vsup vbench 0 {vdd}
vstep vs vb pwl({-origin} 0 1u {ideal})
etap ts 0 vs 0 0.99989
rtap ts vref_tap 800k
xdet vdd_det 0 vref vref_tap hold slope_detector
.end
"""

CELLS = """.subckt slope_detector VDD VSS vref vref_tap hold
xch hold VSS cap_cmim w=115u l=115u
xct tapf VSS cap_cmim w=115u l=115u
xcf filt VSS cap_cmim w=40u l=40u
.ends slope_detector
"""


# TEMPLATE

def test_deck_sets_origin_and_level():
    text = detector.deck(TEMPLATE, "* header", "* cells", ".control\n.endc", "{tcmp - lead}", 1)
    assert ".param origin = {tcmp - lead}\n" in text
    assert ".param test_level = 1\n" in text
    assert text.startswith("kelvin-crest detector template\n* header\n* cells\n")
    assert text.rstrip().endswith(".endc\n.end")
    assert text.count(".end\n") == 1


@pytest.mark.parametrize("broken", [TEMPLATE.replace(".param origin = 0\n", ""),
                                    TEMPLATE.replace(".param test_level = 0\n", ".param test_level = 0\n" * 2),
                                    TEMPLATE.replace(".end\n", "")])
def test_template_without_its_markers_fails(broken):
    with pytest.raises(st.SimulationError):
        detector.deck(broken, "", "", "")


def test_sources_set_their_own_nodes():
    assert detector.driven_nodes(TEMPLATE) == {"vbench", "vs", "vb", "ts"}


def test_hold_plates_follow_the_hold_port():
    line = detector.detector_instance(TEMPLATE)
    assert detector.hold_plates(CELLS, line) == ("hold", "xdet.xch.1")
    renamed = line.replace(" hold ", " held ")
    assert detector.hold_plates(CELLS, renamed) == ("held", "xdet.xch.1")


def test_hold_plates_need_exactly_one_capacitor():
    line = detector.detector_instance(TEMPLATE)
    with pytest.raises(st.SimulationError):
        detector.hold_plates(CELLS.replace("xch hold", "xch other"), line)
    with pytest.raises(st.SimulationError):
        detector.hold_plates(CELLS.replace("xcf filt", "xcf hold"), line)
    with pytest.raises(st.SimulationError):
        detector.hold_plates(CELLS, line.replace(" hold ", " "))


# START

def test_start_moves_only_the_hold_plate():
    nodes = {"time": 0.1, "hold": 1.2, "xdet.xch.1": 1.2, "xdet.tapf": 1.1999, "vs": 1.2001}
    text = detector.start_lines(nodes, ("hold", "xdet.xch.1"), {"vs"}, 3e-5)
    assert text.splitlines()[0] == ".param trial = 3e-05"
    assert ".ic v(hold) = {1.2 - trial}" in text
    assert ".ic v(xdet.xch.1) = {1.2 - trial}" in text
    assert ".ic v(xdet.tapf) = 1.1999" in text
    assert "v(vs)" not in text and "v(time)" not in text


def test_start_without_the_hold_plate_fails():
    with pytest.raises(st.SimulationError):
        detector.start_lines({"xdet.tapf": 1.2}, ("hold", "xdet.xch.1"), set(), 0.0)


def test_compare_finds_the_strobe_only_once():
    first = detector.compare_part("hold", 1.2, 0.0, 128e-6, 6)
    later = detector.compare_part("hold", 1.2, 0.0, 128e-6, 6, strobe=4.3e-7)
    assert "meas tran strobe_at" in first and "meas tran" not in later
    assert "let strobe_at = 4.3e-07" in later
    assert "option trtol=1" in first and "option trtol" not in later
    assert f"tran {detector.FIRST_STEP} $&stop" in first and f"tran {detector.FIRST_STEP} $&stop" not in later
    assert ".param grid_at = 1.0\n" in first and "alterparam grid_at = $&grid_at" in first
    assert f".param grid_at = {4.3e-7 - detector.GRID_BEFORE!r}\n" in later
    for text in (first, later):
        assert f"tran {detector.COMPARE_STEP} $&stop 0 {detector.COMPARE_STEP}" in text
        assert "let start_gap = v(hold)[0] + trial - 1.2" in text


def test_grid_corners_are_evenly_spaced_from_grid_at():
    text = detector.grid_lines(4.2e-7)
    corners = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word.rstrip("n")) * 1e-9 for word in corners[::2]]
    assert times[0] == 0 and times[-1] == pytest.approx(detector.GRID_SPAN)
    assert all(later - earlier == pytest.approx(detector.GRID_STEP) for earlier, later in zip(times, times[1:]))
    assert corners[1::2][:3] == ["0", "1", "0"]
    assert "td={grid_at}" in text and ".param grid_at = 4.2e-07" in text


# READINGS

DRAWN = "".join(f"{name} = {value:.10e}\n" for value, name in enumerate(detector.DRAW, start=1))


def test_one_draw_is_read():
    found = detector.draws([DRAWN, "Reset\n" + DRAWN])
    assert found["draw_pair_a_delvto"] == 1.0
    assert found["draw_tap_cap"] == float(len(detector.DRAW))


def test_a_second_draw_fails():
    with pytest.raises(st.SimulationError):
        detector.draws([DRAWN, DRAWN.replace("draw_hold_cap = 4.", "draw_hold_cap = 5.")])


def test_a_deck_without_its_draw_fails():
    with pytest.raises(st.SimulationError):
        detector.draws([DRAWN, DRAWN.replace("draw_pair_b_delvto", "something_else")])


WINDOW = """start_gap = 2.0e-12
strobe_at = 4.3080990000e-07
unresolved = 0.0000000000e+00
early_differs = 0.0000000000e+00
low = 4.0000000000e-05
high = 4.4000000000e-05
moved_low = 1.0000000000e+00
moved_high = 0.0000000000e+00
"""


def test_window_known_answer():
    assert detector.window_result(WINDOW) == (40e-6, 44e-6, True, False, pytest.approx(430.8099e-9))


@pytest.mark.parametrize("broken", [WINDOW.replace("high = 4.4", "hi = 4.4"),
                                    WINDOW.replace("low = 4.0000000000e-05", "low = nan(ind)"),
                                    WINDOW.replace("start_gap = 2.0e-12", "start_gap = 2.0e-6"),
                                    WINDOW.replace("unresolved = 0.0", "unresolved = 1.0"),
                                    WINDOW.replace("early_differs = 0.0", "early_differs = 1.0"),
                                    WINDOW.replace("strobe_at = 4.3080990000e-07", "strobe_at = 0")])
def test_broken_window_fails(broken):
    with pytest.raises(st.SimulationError):
        detector.window_result(broken)


# SEARCH

def bisection(true_error):
    """The compare deck's bisection on a detector whose flip is at true_error."""
    calls = []

    def window(centre, span, steps):
        calls.append((centre, span, steps))
        low, high, moved_low, moved_high = centre - span, centre + span, False, False
        for _ in range(steps):
            trial = (low + high) / 2
            if true_error > trial:
                low, moved_low = trial, True
            else:
                high, moved_high = trial, True
        return low, high, moved_low, moved_high

    return window, calls


@pytest.mark.parametrize("true_error", [37e-6, -37e-6, 0.5e-6, 120e-6])
def test_search_inside_the_window(true_error):
    window, calls = bisection(true_error)
    assert detector.search(window, 0.0, 128e-6, 6) == pytest.approx(true_error, abs=2e-6)
    assert len(calls) == 1


@pytest.mark.parametrize("true_error", [300e-6, -300e-6])
def test_search_beyond_the_window_is_measured(true_error):
    window, calls = bisection(true_error)
    assert detector.search(window, 0.0, 128e-6, 6) == pytest.approx(true_error, abs=2e-6)
    assert calls[1] == (0.0, detector.RETRY_SPAN, detector.RETRY_STEPS)


def test_follow_window_around_the_first_result():
    window, _ = bisection(-21e-6)
    assert detector.search(window, -18e-6, 8e-6, 3) == pytest.approx(-21e-6, abs=1e-6)


def test_worst_in_both_orders():
    assert detector.worst({"low": 30e-6, "high": -45e-6}) == ("high", -45e-6)
    assert detector.worst({"high": -45e-6, "low": 30e-6}) == ("high", -45e-6)
    assert detector.worst({"low": 60e-6, "high": 59e-6}) == ("low", 60e-6)
    assert detector.worst({"high": 59e-6, "low": 60e-6}) == ("low", 60e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(st.SimulationError):
        detector.worst({})
