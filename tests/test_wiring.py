import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "layout"))
import wiring  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_sums():
    total, per_net = wiring.wiring(CASES / "wiring_small.spice")
    assert total == pytest.approx(5.0)
    assert per_net["outp"] == pytest.approx(3.0)
    assert per_net["outn"] == pytest.approx(2.5)
    assert per_net["vss"] == pytest.approx(4.5)


def test_units():
    assert wiring.farads("2f") == pytest.approx(2e-15)
    assert wiring.farads("500a") == pytest.approx(5e-16)
    assert wiring.farads("1.5e-15") == pytest.approx(1.5e-15)


def test_imbalance_sign():
    script = pathlib.Path(wiring.__file__)
    result = subprocess.run([sys.executable, script, CASES / "wiring_small.spice", "outp", "outn"],
                            capture_output=True, text=True, check=True)
    assert "imbalance_pct = 18.18" in result.stdout
    result = subprocess.run([sys.executable, script, CASES / "wiring_small.spice", "outn", "outp"],
                            capture_output=True, text=True, check=True)
    assert "imbalance_pct = -18.18" in result.stdout


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a capacitance"):
        wiring.wiring(CASES / "wiring_garbled.spice")


def test_missing_file_fails():
    result = subprocess.run([sys.executable, pathlib.Path(wiring.__file__), CASES / "no_such.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_unknown_net_fails():
    result = subprocess.run([sys.executable, pathlib.Path(wiring.__file__), CASES / "wiring_small.spice", "vctrl"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "vctrl" in result.stderr
