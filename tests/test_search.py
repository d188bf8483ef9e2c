import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import search
import spicetools as st


# CONTROLLER STATE

def test_state_round_trip(tmp_path):
    state = {"phase": 4, "count": 79949, "search_code": 5, "done": 0}
    search.write_state(tmp_path / "state", state)
    assert search.read_state(tmp_path / "state") == state


@pytest.mark.parametrize("text", ["phase 4\ncount\n", "phase x\n", "count 3\n", "phase 4 5\n"])
def test_state_refuses_garbled_files(tmp_path, text):
    (tmp_path / "state").write_text(text)
    with pytest.raises(st.SimulationError):
        search.read_state(tmp_path / "state")


def test_state_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        search.read_state(tmp_path / "absent")


# PINS

def test_code_bits_lsb_first():
    assert search.code_bits(16) == [0, 0, 0, 0, 1]
    assert search.code_bits(1) == [1, 0, 0, 0, 0]
    assert search.code_bits(22) == [0, 1, 1, 0, 1]


def test_pin_levels_and_static_sources():
    levels = search.pin_levels(search.code_bits(3), search.TRACKING)
    assert [levels[pin] for pin in search.PINS[:5]] == [1, 1, 0, 0, 0]
    assert levels["trk_top"] == levels["trk_bot"] == levels["det_en"] == 1
    assert levels["heat_on"] == levels["az"] == levels["cmp"] == 0
    text = search.static_pins(levels)
    assert "vsrc_lad0 src_lad0 0 {vddd*1}" in text and "vsrc_lad4 src_lad4 0 {vddd*0}" in text


def test_handover_holds_loaded_levels():
    levels = search.pin_levels(search.code_bits(2), search.HEATING)
    text = search.controller("./ctrl.vvp", levels, [3])
    assert "aheld_heat_on [one ~go]" in text and "aheld_lad0 [zero ~go]" in text and "aheld_lad1 [one ~go]" in text


# TEMPERATURE

def test_header_temperature_replaced():
    header = ".lib x mos_tt\n.temp 27\n.param vdd=3.3\n"
    out = search.at_temperature(header, 56.25)
    assert ".temp 27" not in out and out.rstrip().endswith(".temp 56.2500")


# JUDGEMENT

def test_judge_passes_a_landing_inside_the_range():
    search.judge(16, 16, 0)
    search.judge(2, 3, 0)
    search.judge(29, 29, 0)


@pytest.mark.parametrize("flip", [None, 0, 1, 30, 31])
def test_judge_fails_a_missing_or_edge_flip(flip):
    with pytest.raises(st.SimulationError):
        search.judge(flip, 16, 0)


def test_judge_fails_the_bottom_end():
    with pytest.raises(st.SimulationError, match="bottom"):
        search.judge(2, 0, 0)
    search.judge(2, 0, 1)


def test_judge_fails_the_top_end():
    with pytest.raises(st.SimulationError, match="top"):
        search.judge(29, 31, 1)
    search.judge(29, 31, 0)


# DETECTOR READINGS

def test_comparator_inputs_from_a_log():
    text = "noise\nheld = 1.199758824e+00\nlive_minus_held = -1.2345e-04\nreading = 1.08\n"
    assert search.comparator_inputs(text) == (1.199758824, -1.2345e-04, 1.08)
    assert search.comparator_inputs("held = 1.2\nlive_minus_held = 1e-4\n") is None


def test_detector_error_sign():
    assert search.detector_error((1.2, 150e-6), 100e-6) == pytest.approx(50e-6)
    assert search.detector_error((1.2, -150e-6), -100e-6) == pytest.approx(-50e-6)


def test_comparator_inputs_refuse_a_garbled_number():
    with pytest.raises(st.SimulationError):
        search.comparator_inputs("held = 1.2\nlive_minus_held = nan(ind)\n")


# SEEDS AND TEST MODE

def test_seeded_leaves_out_static_sources():
    text = search.seeded({"vref": 1.2, "src_lad0": 1.2, "xdut.hold": 0.5}, "nodeset")
    assert text == ".nodeset v(vref)=1.200000000\n.nodeset v(xdut.hold)=0.500000000\n"


def test_controller_pins_in_test_mode():
    levels = search.pin_levels(search.code_bits(17), ("sel_vref",))
    text = search.controller("./ctrl.vvp", levels, [1, 2], tm=1, force=17, step_at=0.2)
    assert "actrl [clk por_digital one zero zero zero one one zero zero zero one step_digital slope_digital]" in text
    assert "vstep step_source 0 pwl 0 0 0.2u 0" in text
    text = search.controller("./ctrl.vvp", levels, [1])
    assert "actrl [clk por_digital one zero zero zero zero zero zero zero zero zero zero slope_digital]" in text


# CARRIED CHARGE

class Stand:
    """The parts of a Bench that carried() reads: one hold capacitor to ground and the kit's TC."""
    capacitors = [("xdut.xdet.xch", ["xdut.hold", "0"])]
    tc = (3.6e-6, 0.0, 27.0)


def test_charge_sets_the_plate_and_the_kit_node():
    nodes = {"xdut.hold": 1.2}
    search.charge(nodes, "xdut.xdet.xch", "xdut.hold", 0.5)
    assert nodes == {"xdut.hold": 0.5, "xdut.xdet.xch.1": 0.5}


def test_carried_scales_the_hold_charge_and_takes_the_core_hot():
    cool = {"xdut.hold": 1.2, "xdut.xdet.xch.1": 1.2, "vref": 1.19, "xdut.xheat.gate": 1.3}
    point = {"vref": 1.1906, "xdut.xcore.a": 0.6, "xdut.xheat.gate": 0.0, "xdut.hold": 0.9}
    start = search.Bench.carried(Stand(), cool, point, 27.0, 57.0)
    shift = 1.2 * 3.6e-6 * 30 / (1 + 3.6e-6 * 30)
    assert start["xdut.hold"] == pytest.approx(1.2 - shift, abs=1e-9)
    assert start["xdut.xdet.xch.1"] == start["xdut.hold"]
    assert start["vref"] == 1.1906 and start["xdut.xcore.a"] == 0.6
    assert start["xdut.xheat.gate"] == 1.3


def test_discharged_empties_the_capacitors():
    start = search.Bench.discharged(Stand(), {"xdut.hold": 1.2, "vref": 1.2})
    assert start == {"xdut.hold": 0.0, "xdut.xdet.xch.1": 0.0, "vref": 1.2}


def test_static_pins_ramp_only_the_pins_that_change():
    before = search.pin_levels(search.code_bits(16), search.TRACKING)
    after = search.pin_levels(search.code_bits(13), search.TRACKING)
    text = search.static_pins(after, before)
    assert "vsrc_lad0 src_lad0 0 pwl 0 {vddd*0} 10n {vddd*0} 15n {vddd*1}" in text
    assert "vsrc_lad4 src_lad4 0 pwl 0 {vddd*1} 10n {vddd*1} 15n {vddd*0}" in text
    assert "vsrc_det_en src_det_en 0 {vddd*1}" in text
    assert search.static_pins(after) == search.static_pins(after, after)


# CLOCK EDGES

def test_cool_segment_clocks_hold_heat_and_the_first_toggle():
    state = {"phase": search.PHASE["track"], "count": 2}
    assert search.clock_edges(state, 14) == [3, 4, 5, 13]


def test_hot_segment_clocks_phase_edges_and_every_decide_cycle():
    state = {"phase": search.PHASE["heat"], "count": 7}
    assert search.clock_edges(state, 107) == [8, 40, 104, 105, 106, 107]


def test_idle_clocks_every_edge():
    assert search.clock_edges({"phase": search.PHASE["idle"], "count": 0}, 4) == [1, 2, 3, 4]


def test_longer_wait_moves_the_heat_edges():
    state = {"phase": search.PHASE["hold"], "count": 0, "wait_latched": 1}
    assert search.clock_edges(state, 10) == [1, 9]


def test_clock_pulses_rise_half_a_microsecond_into_their_cycle():
    assert search.clock_pulses([3]) == "0 0 2.500u 0 2.501u 1.2 3.000u 1.2 3.001u 0"


def test_heat_alive_parity():
    last = search.wait_count(0)
    assert last == 79999
    assert search.heat_alive_at(last) == 1
    assert search.heat_alive_at(last - 1) == 1
    assert search.heat_alive_at(last - 8) == 0
    assert search.heat_alive_at(7) == 0 and search.heat_alive_at(15) == 1
    assert search.heat_alive_at(search.wait_count(1) - 8) == 0


# GUESSES OF THE CLOSED LOOP

def climb(code):
    return {"phase": search.PHASE["cool"], "search_code": code, "vote": search.CLIMB, "lead": 0, "tally": 0,
            "done": 0, "slope": 1, "code": 16}


def test_guess_climbs_on_a_positive_slope():
    assert search.guess_next(climb(5), True)["search_code"] == 6


def test_guess_starts_a_vote_on_a_negative_slope():
    after = search.guess_next(climb(5), False)
    assert (after["search_code"], after["vote"], after["lead"], after["tally"]) == (5, search.CONFIRM, -1, 1)


def test_guessed_votes_land_on_the_flip():
    deltas = {code: 1.1e-3 - code * 2e-4 for code in range(32)}    # flip at code 6 (first negative)
    state, codes = climb(3), []
    while not state.get("done"):
        codes.append(state["search_code"])
        state = search.guess_next(state, deltas[state["search_code"]] > 0)
    assert codes == [3, 4, 5, 6, 6, 6, 5, 5, 5]
    assert state["code"] == 6 and state["slope"] == 0


def test_guess_ends_at_the_range_ends():
    assert search.guess_next(climb(31), True)["done"] == 1
    below = climb(0) | {"vote": search.BELOW, "lead": -2, "tally": 2}
    after = search.guess_next(below, False)
    assert after["done"] == 1 and after["code"] == 0


def test_after_step_cools_for_a_whole_step():
    assert search.after_step(30.0) < 30.0 * 0.02
    assert search.after_step(30.0) > 30.0 * 0.017
