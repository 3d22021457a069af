import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

DECK = "compose pattern values 1 1 1 1 0 0 1 0\ncompose levels values 20n 63n 200n 600n\n"


def flatness_run(tmp_path, log=CASES / "plot_flatness.log", deck=DECK):
    run = tmp_path / "slicer"
    (run / "spec/flatness/tt").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"name": "slicer", "verdict": "PASS"}))
    shutil.copy(log, run / "spec/flatness/tt/run.log")
    (run / "spec/flatness/tt/run.sp").write_text(deck)
    return run


# PRINTED FIGURES

def test_printed_figure():
    text = (CASES / "plot_flatness.log").read_text()
    assert plot_datasheet.printed_figure(text, "amplitude_1") == 4.13025
    assert plot_datasheet.printed_figure(text + "amplitude_1 = 4.13025\n", "amplitude_1") == 4.13025


@pytest.mark.parametrize("text, message", [
    ("amplitude_10 = 4.1\n", "no figure amplitude_1"),
    ("amplitude_1 = 4.1\namplitude_1 = 4.2\n", "2 values"),
    ("amplitude_1 = 4.1x\n", "not a number"),
    ("amplitude_1 = nan\n", "not finite"),
])
def test_printed_figure_fails(text, message):
    with pytest.raises(PlotError, match=message):
        plot_datasheet.printed_figure(text, "amplitude_1")


def test_swept_levels():
    assert plot_datasheet.swept_levels(DECK) == pytest.approx([20e-9, 63e-9, 200e-9, 600e-9])
    with pytest.raises(PlotError, match="no 'compose levels values'"):
        plot_datasheet.swept_levels("compose pattern values 1 0\n")


# RUN FOLDER

def test_amplitudes_from_a_run(tmp_path):
    points = plot_datasheet.amplitudes(flatness_run(tmp_path), "tt")
    assert [level for level, _ in points] == pytest.approx([20e-9, 63e-9, 200e-9, 600e-9])
    assert points[3][1] == pytest.approx(4.76438e-9)


def test_amplitudes_of_a_missing_corner_fail(tmp_path):
    with pytest.raises(PlotError, match="flatness bench at slow"):
        plot_datasheet.amplitudes(flatness_run(tmp_path), "slow")


def test_amplitude_of_zero_fails(tmp_path):
    log = tmp_path / "zero.log"
    log.write_text((CASES / "plot_flatness.log").read_text().replace("amplitude_2 = 4.26517", "amplitude_2 = 0"))
    with pytest.raises(PlotError, match="amplitude_2 = 0.0 is not positive"):
        plot_datasheet.amplitudes(flatness_run(tmp_path, log=log), "tt")


def test_amplitude_missing_fails(tmp_path):
    log = tmp_path / "short.log"
    log.write_text((CASES / "plot_flatness.log").read_text().replace("amplitude_3 = 4.76438\n", ""))
    with pytest.raises(PlotError, match="no figure amplitude_3"):
        plot_datasheet.amplitudes(flatness_run(tmp_path, log=log), "tt")


def test_run_without_report_fails(tmp_path, capsys):
    assert plot_datasheet.main([str(tmp_path), "--doc", str(tmp_path)]) == 1
    assert "no report of a whole run" in capsys.readouterr().err


# PATTERN

def test_envelope_trace():
    times, values = plot_datasheet.envelope_trace([1, 1, 0, 1], 20e-9, bit_time=1.0, edge=0.1)
    assert times == pytest.approx([0, 2, 2.1, 3, 3.1, 4])
    assert values == pytest.approx([20e-9, 20e-9, 4e-9, 4e-9, 20e-9, 20e-9])
