import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import late_edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def write_sweep(folder, rise, fall):
    (folder / "late.txt").write_text(f"rise_shortfall_sq_uv = {rise}\nfall_shortfall_sq_uv = {fall}\n")


def run(folder, corner):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, "benches/late_edges.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_every_corner_has_a_density_and_a_model_sndr():
    assert set(late_edges.DENSITY) == set(late_edges.MODEL_SNDR_DB) == {"tt", "slow_cold", "fast_hot"}
    for rise, fall in late_edges.DENSITY.values():
        assert rise > 0 and fall > 0
    assert all(50 < sndr < 90 for sndr in late_edges.MODEL_SNDR_DB.values())


def test_shortfall_sets_the_late_sndr_by_hand():
    # 1 uV of squared shortfall on each side at 5 reversals per volt per cycle: 1e-5 FS^2 a cycle,
    # 1/64 of it in band against 1/8 for the tone
    corner = "tt"
    saved = late_edges.DENSITY[corner]
    try:
        late_edges.DENSITY[corner] = (5.0, 5.0)
        result = late_edges.figures({"rise_shortfall_sq_uv": 1.0, "fall_shortfall_sq_uv": 1.0}, corner)
    finally:
        late_edges.DENSITY[corner] = saved
    assert result["late_sndr_db"] == pytest.approx(10 * math.log10(0.125 / (1e-5 / 64)))
    model = late_edges.MODEL_SNDR_DB[corner]
    total = -10 * math.log10(10 ** (-model / 10) + 10 ** (-result["late_sndr_db"] / 10))
    assert result["sndr_with_late_db"] == pytest.approx(total)
    assert result["sndr_with_late_db"] < min(model, result["late_sndr_db"])


def test_no_shortfall_leaves_the_model_sndr():
    result = late_edges.figures({"rise_shortfall_sq_uv": 0.0, "fall_shortfall_sq_uv": 0.0}, "slow_cold")
    assert result["late_sndr_db"] == 200.0
    assert result["sndr_with_late_db"] == pytest.approx(late_edges.MODEL_SNDR_DB["slow_cold"])


def test_script_prints_both_figures(tmp_path):
    write_sweep(tmp_path, 0.01, 0.002)
    result = run(tmp_path, "slow_cold")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"late_sndr_db", "sndr_with_late_db"}


def test_unknown_corner_fails(tmp_path):
    write_sweep(tmp_path, 0.01, 0.002)
    result = run(tmp_path, "nocorner")
    assert result.returncode == 1
    assert "nocorner" in result.stderr
    assert result.stdout == ""


def test_missing_sweep_fails(tmp_path):
    result = run(tmp_path, "tt")
    assert result.returncode == 1
    assert "late.txt" in result.stderr


def test_garbled_or_short_sweep_fails(tmp_path):
    (tmp_path / "late.txt").write_text("rise_shortfall_sq_uv = 0.01\nfall_shortfall_sq_uv = nan\n")
    assert run(tmp_path, "tt").returncode == 1
    (tmp_path / "late.txt").write_text("rise_shortfall_sq_uv = 0.01\n")
    assert "fall_shortfall_sq_uv" in run(tmp_path, "tt").stderr
    (tmp_path / "late.txt").write_text("rise_shortfall_sq_uv 0.01\nfall_shortfall_sq_uv = 0.01\n")
    assert "not 'name = number'" in run(tmp_path, "tt").stderr
