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
    text = search.controller("./ctrl.vvp", levels)
    assert "aheld_heat_on [one ~go]" in text and "aheld_lad0 [zero ~go]" in text and "aheld_lad1 [one ~go]" in text


# TEMPERATURE

def test_header_temperature_replaced():
    header = ".lib x mos_tt\n.temp 27\n.param vdd=3.3\n"
    out = search.at_temperature(header, 56.25)
    assert ".temp 27" not in out and out.rstrip().endswith(".temp 56.2500")


# RETRIES

def test_retried_moves_on_only_after_a_time_step_stop(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder):
        calls.append(deck.read_text())
        if len(calls) == 1:
            raise st.SimulationError("deck: doAnalyses: TRAN:  Timestep too small; time = 1e-5")
        return "done"

    monkeypatch.setattr(st, "run", fake_run)
    assert search.retried(tmp_path, "a.sp", lambda step: f"step {step}", (0.5, 0.2, 0.1)) == "done"
    assert calls == ["step 0.5", "step 0.2"]
    assert (tmp_path / "a.sp.stop1.log").exists()


def test_retried_keeps_other_failures_and_the_last_stop(tmp_path, monkeypatch):
    def other(deck, folder):
        raise st.SimulationError("deck: Error: no such vector")

    monkeypatch.setattr(st, "run", other)
    with pytest.raises(st.SimulationError, match="no such vector"):
        search.retried(tmp_path, "a.sp", str, (1, 2))

    def always(deck, folder):
        raise st.SimulationError("Timestep too small")

    monkeypatch.setattr(st, "run", always)
    with pytest.raises(st.SimulationError):
        search.retried(tmp_path, "a.sp", str, (1, 2))
