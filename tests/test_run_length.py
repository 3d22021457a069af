import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402


def runs(bits):
    """(bit, length) of every run of equal bits."""
    found = []
    for bit in bits:
        if found and found[-1][0] == bit:
            found[-1][1] += 1
        else:
            found.append([bit, 1])
    return [tuple(run) for run in found]


# RECORD

def test_record_holds_each_length_once():
    bits, owners = model_fit.run_length_record(6, 4)
    assert len(bits) == len(owners) == 4 + sum(2 * length + 8 for length in range(1, 7))
    assert bits[:4] == [1, 0, 1, 0]
    long_runs = [run for run in runs(bits) if run[1] > 1]
    assert long_runs == [(bit, length) for length in range(2, 7) for bit in (1, 0)]


def test_record_blocks_are_balanced():
    bits, owners = model_fit.run_length_record(5, 6)
    for length in range(1, 6):
        block = [bit for bit, owner in zip(bits[6:], owners[6:]) if owner == length]
        assert len(block) == 2 * length + 12
        assert sum(block) == length + 6


def test_run_ends_point_at_the_last_bits():
    bits, _ = model_fit.run_length_record(9, 8)
    for length in range(2, 10):
        one, zero = model_fit.run_ends(length, 8)
        assert bits[one - length + 1:one + 1] == [1] * length and bits[one + 1] == 0
        assert bits[zero - length + 1:zero + 1] == [0] * length and bits[zero + 1] == 1


@pytest.mark.parametrize("longest, settle, message", [
    (0, 4, "one run length"),
    (4, 3, "balanced"),
    (4, 0, "balanced"),
])
def test_record_fails(longest, settle, message):
    with pytest.raises(FitError, match=message):
        model_fit.run_length_record(longest, settle)


# ERRORS

def test_errors_after_a_run_count_against_it():
    bits, owners = model_fit.run_length_record(4, 4)
    decoded = list(bits)
    one, _ = model_fit.run_ends(3, 4)
    decoded[one + 1] = 1 - decoded[one + 1]
    decoded[0] = -1
    assert model_fit.run_errors(bits, decoded, owners) == {1: 1, 2: 0, 3: 1, 4: 0}


def test_errors_need_every_bit():
    bits, owners = model_fit.run_length_record(2, 2)
    with pytest.raises(FitError, match="decoded against"):
        model_fit.run_errors(bits, bits[:-1], owners)
    with pytest.raises(FitError, match="run lengths against"):
        model_fit.run_errors(bits, bits, owners[:-1])


@pytest.mark.parametrize("errors, longest", [
    ({1: 0, 2: 0, 3: 0}, 3),
    ({1: 0, 2: 0, 3: 2, 4: 0}, 2),
    ({1: 1, 2: 0}, 0),
])
def test_longest_clean_run(errors, longest):
    assert model_fit.longest_clean_run(errors) == longest


def test_longest_clean_run_needs_every_length():
    with pytest.raises(FitError, match="without a gap"):
        model_fit.longest_clean_run({1: 0, 3: 0})
    with pytest.raises(FitError, match="without a gap"):
        model_fit.longest_clean_run({4: 0, 5: 0})


# TESTBENCH IN ICARUS

def run_testbench(tmp_path, record):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "record.vvp"
    sources = [str(ROOT / source) for source in ("model/slicer_model.sv", "model/record_tb.sv", "rtl/trim_sar.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    out = tmp_path / "out.csv"
    result = subprocess.run(["vvp", "-n", str(binary), f"+record={record}", f"+out={out}"],
                            capture_output=True, text=True)
    return result, out


def test_testbench_decodes_a_short_record(tmp_path):
    bits, _ = model_fit.run_length_record(2, 2)
    record = tmp_path / "record.txt"
    record.write_text("".join(f"{bit}\n" for bit in bits))
    result, out = run_testbench(tmp_path, record)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    assert f"bits = {len(bits)}" in result.stdout
    assert "trimmed_20 = 1" in result.stdout and "trimmed_200 = 1" in result.stdout
    rows = model_fit.read_table(out, ("level_na", "bit", "sent", "decoded", "isum", "code"))
    for level in (20, 200):
        own = [row for row in rows if row["level_na"] == level]
        assert [int(row["sent"]) for row in own] == bits
        assert [int(row["decoded"]) for row in own] == bits


@pytest.mark.parametrize("name, message", [
    ("run_length_record_garbled.txt", "run_length_record_garbled.txt:3 is not a bit"),
    ("run_length_record_not_bit.txt", "run_length_record_not_bit.txt:3 is not a bit"),
    ("run_length_record_absent.txt", "cannot open"),
])
def test_testbench_refuses_a_bad_record(tmp_path, name, message):
    result, _ = run_testbench(tmp_path, CASES / name)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# COMMAND

def test_command_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "not set: SIGNOFF_DIR" in capsys.readouterr().err
