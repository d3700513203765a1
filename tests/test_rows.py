import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import rows  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("order", [("tt", "slow_cold", "fast_hot"), ("fast_hot", "slow_cold", "tt")])
def test_worst_margin_either_order(order):
    figures = {"tt": 66.5, "slow_cold": 63.25, "fast_hot": 64.0}
    values = {corner: figures[corner] for corner in order}
    assert rows.margin({"name": "sndr", "min": 62}, values) == ("slow_cold", 63.25, 1.25)
    assert rows.margin({"name": "hd3", "max": 70}, values) == ("tt", 66.5, 3.5)


def test_two_sided_row_takes_the_nearer_limit():
    values = {"tt": 0.7, "slow_cold": -5.8, "fast_hot": 4.7}
    corner, value, spare = rows.margin({"name": "rc1_held", "min": -6.5, "max": 6.5}, values)
    assert (corner, value) == ("slow_cold", -5.8)
    assert spare == pytest.approx(0.7)


def test_table_from_values():
    limits = {"spec": [{"name": "sndr", "figure": "model.sndr_db", "min": 62, "unit": "dB"},
                       {"name": "agreement", "figure": "agree.int1_rms_error_pct", "max": 10, "unit": "%"},
                       {"name": "ota1_mismatch", "figure": "ota1_mc.pass", "min": 0.975}]}
    text = rows.table(limits, rows.read_values(CASES / "values_small.csv"))
    assert "| sndr | at least 62 | dB | 66.5 | 63.25 | 64 | model | +1.25 (slow_cold) |" in text
    assert "| agreement | at most 10 | % |  |  |  | model and transistors | not measured |" in text
    assert "| ota1_mismatch | at least 0.975 |  |  | 1 |  | extracted | +0.025 (slow_cold) |" in text


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(rows.RowError, match="no values file"):
        rows.read_values(tmp_path / "values.csv")
    with pytest.raises(rows.RowError, match="not a number"):
        rows.read_values(CASES / "values_garbled.csv")
