import pytest

from budget import collect


def test_printed_figures_reads_only_name_value_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\ntcq_ns = 0.123\n gain_db =  -3.5e+01\nNo. of Data Rows : 3\npm_deg = nan\n")
    assert collect.printed_figures(log) == {"tcq_ns": 0.123, "gain_db": -35.0}


def test_last_printed_value_wins(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code = 3\ncode = 5\n")
    assert collect.printed_figures(log)["code"] == 5


def test_unknown_corner_fails(capsys):
    assert collect.main(["humid"]) == 1
    assert "unknown corner" in capsys.readouterr().err
