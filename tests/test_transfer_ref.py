import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "transfer_ref.py"

sys.path.insert(0, str(ROOT / "scripts"))
import transfer_ref  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--sweep", str(path)],
                          capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def test_ideal_equation():
    assert transfer_ref.ideal_output(30e-9, 10e-9, 10e-9) == pytest.approx(5e-9)
    assert transfer_ref.ideal_output(10e-9, 30e-9, 10e-9) == pytest.approx(-5e-9)
    assert transfer_ref.ideal_output(20e-9, 20e-9, 10e-9) == 0.0


def test_known_answer():
    result = run(CASES / "transfer_known.csv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["error_pct"] == pytest.approx(3.0, rel=1e-3)
    assert values["signed_error_pct"] == pytest.approx(3.0, rel=1e-3)
    assert values["worst_level_na"] == pytest.approx(63.0)
    assert values["points"] == 15


def test_swapped_inputs_caught():
    values = figures(run(CASES / "transfer_swapped.csv").stdout)
    # at I1/I2 = 5 the swap moves the output by 2 x 2/3 of IB
    assert values["error_pct"] == pytest.approx(133.33, rel=1e-3)


def test_doubled_ib_caught():
    values = figures(run(CASES / "transfer_ib_doubled.csv").stdout)
    # at I1/I2 = 5 the output doubles from 2/3 of IB
    assert values["error_pct"] == pytest.approx(66.67, rel=1e-3)


@pytest.mark.parametrize("name", ["transfer_worst_last.csv", "transfer_worst_first.csv"])
def test_worst_in_either_order(name):
    values = figures(run(CASES / name).stdout)
    assert values["error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert values["signed_error_pct"] == pytest.approx(-5.0, rel=1e-3)
    assert values["worst_level_na"] == pytest.approx(200.0)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.csv")
    assert result.returncode != 0
    assert "sweep file: cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, message", [
    ("transfer_garbled.csv", "could not convert"),
    ("transfer_bad_header.csv", "header must be"),
    ("transfer_short_row.csv", "expected 5 fields"),
])
def test_garbled_file_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_empty_sweep_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("level,i1,i2,isum,ib\n")
    result = run(path)
    assert result.returncode != 0
    assert "sweep file:" in result.stderr and "no rows" in result.stderr
