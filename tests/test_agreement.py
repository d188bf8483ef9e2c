import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agreement
import spicetools as st


def sweep_file(path, values, codes=None):
    codes = list(range(32)) if codes is None else codes
    lines = [" v-sweep v(vref) v(code)"] + [f"{code} {values[code]:.9e} {code}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def test_errors_are_model_minus_transistors():
    low = {code: 1.2 + code * 3e-3 for code in range(32)}
    high = {code: low[code] + 3.4e-3 - code * 235e-6 for code in range(32)}
    modelled = {code: (low[code] + 1e-6, high[code] + 1e-6 + (20e-6 if code == 7 else 0)) for code in range(32)}
    found = agreement.errors(modelled, low, high)
    assert found[7] == pytest.approx(20e-6, abs=1e-12)
    assert found[0] == pytest.approx(0, abs=1e-12)
    assert agreement.worst_code(found) == 7


def test_worst_code_in_both_orders():
    assert agreement.worst_code({3: 10e-6, 9: -40e-6}) == 9
    assert agreement.worst_code({9: -40e-6, 3: 10e-6}) == 9
    with pytest.raises(st.SimulationError):
        agreement.worst_code({})
    with pytest.raises(st.SimulationError):
        agreement.worst_code({3: float("nan")})


def test_reference_reads_every_code(tmp_path):
    values = {code: 1.2 + code * 1e-3 for code in range(32)}
    sweep_file(tmp_path / "codes.txt", values)
    assert agreement.reference(tmp_path / "codes.txt") == pytest.approx(values)


@pytest.mark.parametrize("codes", [list(range(31)), list(range(32)) + [5]])
def test_reference_refuses_missing_or_repeated_codes(tmp_path, codes):
    sweep_file(tmp_path / "codes.txt", {code: 1.2 for code in range(32)}, codes)
    with pytest.raises(st.SimulationError):
        agreement.reference(tmp_path / "codes.txt")


def test_model_table_needs_every_code():
    found = {f"vref_{side}_{code}": 1.2 for code in range(32) for side in ("low", "high")}
    assert agreement.model_table(found)[31] == (1.2, 1.2)
    del found["vref_high_12"]
    with pytest.raises(st.SimulationError):
        agreement.model_table(found)
