import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicetools as st
import vote


# VOTE ERROR RATE

def test_single_compare_is_its_own_rate():
    assert vote.wrong_rate(0.2, 1, 1) == pytest.approx(0.2)
    assert vote.decision_sigma(150e-6, 1, 1) == pytest.approx(150e-6, rel=1e-6)


def test_long_vote_is_gamblers_ruin():
    for p, margin in ((0.3, 3), (0.1, 2), (0.45, 5)):
        ruin = 1 / (1 + ((1 - p) / p) ** margin)
        assert vote.wrong_rate(p, margin, 2001) == pytest.approx(ruin, rel=1e-6)


def test_cap_decides_by_majority():
    p = 0.3
    assert vote.wrong_rate(p, 3, 3) == pytest.approx(3 * p * p * (1 - p) + p ** 3)


def test_vote_narrows_the_sigma():
    one = 200e-6
    assert vote.decision_sigma(one, 3, 15) < 0.5 * one
    assert vote.decision_sigma(one, 3, 15) > vote.decision_sigma(one, 5, 25)
    assert vote.decision_sigma(100e-6, 3, 15) < vote.decision_sigma(300e-6, 3, 15)


def test_inverse_tail_round_trip():
    for z in (0.3, 1.5, 3.0):
        assert vote.inverse_tail(vote.normal_tail(z)) == pytest.approx(z, rel=1e-9)
    with pytest.raises(st.SimulationError):
        vote.inverse_tail(0.7)


# CONTROLLER SETTINGS

def test_settings_from_the_rtl():
    text = "localparam int          VOTE_MARGIN = 3;\n  localparam int VOTE_CAP    = 15;\n"
    assert vote.vote_settings(text) == (3, 15)
    assert vote.vote_settings((vote.ROOT / "rtl" / "trim_ctrl.sv").read_text())[0] >= 1


@pytest.mark.parametrize("text", ["localparam int VOTE_MARGIN = 3;", "localparam int VOTE_MARGIN = 3;\n"
                                  "localparam int VOTE_CAP = 14;", "localparam int VOTE_MARGIN = 4;\n"
                                  "localparam int VOTE_CAP = 3;"])
def test_settings_refuse_missing_or_undecidable(text):
    with pytest.raises(st.SimulationError):
        vote.vote_settings(text)


# RUN LOG

def test_main_reads_the_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("core_uv = 120\nsigma_one_uv = 150.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vote.main()
    printed = st.values(capsys.readouterr().out)
    assert printed["one_compare_uv"] == 150.0 and 0 < printed["decision_uv"] < 150.0


@pytest.mark.parametrize("text", ["core_uv = 120\n", "sigma_one_uv = 1.2.3\n", "sigma_one_uv = 0\n"])
def test_main_refuses_missing_or_garbled(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(st.SimulationError):
        vote.main()


def test_main_refuses_a_missing_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        vote.main()
