import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

UT = 0.025852


# DEVICES

def test_thermal_voltage():
    assert model_fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert model_fit.thermal_voltage(70) == pytest.approx(0.029570, rel=1e-4)


def test_device_size_read_from_netlist():
    text = (CASES / "model_netlist.spice").read_text()
    assert model_fit.device_size(text, "XQ1") == {"model": "sg13_lv_pmos", "w": pytest.approx(4e-6),
                                                  "l": pytest.approx(1e-6), "ng": 4}
    assert model_fit.device_size(text, "xq3")["w"] == pytest.approx(360e-6)


@pytest.mark.parametrize("instance, message", [
    ("XQ2", "no instance XQ2"),
    ("XQ7", "no l"),
    ("XQ8", "not a SPICE number"),
])
def test_device_size_fails(instance, message):
    with pytest.raises(FitError, match=message):
        model_fit.device_size((CASES / "model_netlist.spice").read_text(), instance)


def exponential(voltages, coupling, sign=1):
    return [20e-9 * math.exp(sign * coupling * (v - voltages[len(voltages) // 2]) / UT) for v in voltages]


def test_gate_coupling_known():
    gate, (current,) = model_fit.read_wrdata(CASES / "model_wrdata_known.txt", 1)
    # NMOS drain currents read from the drain source are negative
    assert model_fit.gate_coupling(gate, current, UT) == pytest.approx(0.7, rel=1e-6)


def test_pmos_polarity():
    gate = [1.0 + k * 1e-3 for k in range(11)]
    falling = exponential(gate, 0.8, sign=-1)
    assert model_fit.gate_coupling(gate, falling, UT, polarity=-1) == pytest.approx(0.8, rel=1e-6)
    # the NMOS reading of a PMOS sweep has the wrong sign
    assert model_fit.gate_coupling(gate, falling, UT) == pytest.approx(-0.8, rel=1e-6)


def test_source_coupling_known():
    source = [-5e-3 + k * 1e-3 for k in range(11)]
    current = exponential(source, 0.9, sign=-1)
    assert model_fit.source_coupling(source, current, UT) == pytest.approx(0.9, rel=1e-6)
    pmos = exponential(source, 0.95)
    assert model_fit.source_coupling(source, pmos, UT, polarity=-1) == pytest.approx(0.95, rel=1e-6)


def test_coupling_scales_with_thermal_voltage():
    gate = [k * 1e-3 for k in range(11)]
    current = exponential(gate, 0.7)
    assert model_fit.gate_coupling(gate, current, 2 * UT) == pytest.approx(1.4, rel=1e-6)


def test_coupling_of_zero_current_fails():
    with pytest.raises(FitError, match="no logarithm"):
        model_fit.gate_coupling([0.0, 0.001], [0.0, 1e-9], UT)


# FILES

def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        model_fit.read_wrdata(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("name, message", [
    ("model_wrdata_garbled.txt", "could not convert"),
    ("model_wrdata_short_row.txt", "expected 2 fields"),
])
def test_wrdata_garbled_fails(name, message):
    with pytest.raises(FitError, match=message):
        model_fit.read_wrdata(CASES / name, 1)


def test_wrdata_wrong_trace_count_fails():
    with pytest.raises(FitError, match="expected 4 fields"):
        model_fit.read_wrdata(CASES / "model_wrdata_known.txt", 2)


COLUMNS = ("ienv", "vlog", "i1", "i2", "input")


def test_table_missing_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        model_fit.read_table(tmp_path / "absent.csv", COLUMNS)


@pytest.mark.parametrize("name, message", [
    ("model_conveyor_garbled.csv", "could not convert"),
    ("model_conveyor_short_row.csv", "expected 5 fields"),
])
def test_table_garbled_fails(name, message):
    with pytest.raises(FitError, match=message):
        model_fit.read_table(CASES / name, COLUMNS)


def test_table_wrong_header_fails():
    with pytest.raises(FitError, match="header must be"):
        model_fit.read_table(CASES / "model_conveyor_known.csv", ("ienv", "vlog", "i2", "i1", "input"))


# EKV LAW

def ekv_sweep(kappa, specific, threshold):
    currents = [10 ** (-9 + k * 0.05) for k in range(71)]
    return currents, [threshold + model_fit.ekv_overdrive(i, kappa, specific, UT) for i in currents]


def test_ekv_fit_free():
    current, voltage = ekv_sweep(0.9, 500e-9, 0.35)
    law = model_fit.fit_ekv(current, voltage, UT, low=1e-9, high=3e-6)
    assert law["kappa"] == pytest.approx(0.9, rel=1e-3)
    assert law["specific"] == pytest.approx(500e-9, rel=1e-2)
    assert law["threshold"] == pytest.approx(0.35, abs=1e-4)
    assert law["rms"] < 1e-5


def test_ekv_fit_held_to_local_coupling():
    current, voltage = ekv_sweep(0.88, 650e-9, 0.34)
    local = model_fit.ekv_local_kappa(20e-9, 0.88, 650e-9)
    law = model_fit.fit_ekv(current, voltage, UT, local_kappa=local, low=2e-9, high=2.2e-6)
    assert law["kappa"] == pytest.approx(0.88, rel=1e-3)
    assert law["specific"] == pytest.approx(650e-9, rel=1e-2)
    assert law["rms"] < 1e-5
    # a coupling 20% high leaves millivolts of misfit, and one half as large has no fit at all
    worse = model_fit.fit_ekv(current, voltage, UT, local_kappa=1.2 * local, low=2e-9, high=2.2e-6)
    assert worse["rms"] > 3e-3
    with pytest.raises(FitError, match="edge of the search"):
        model_fit.fit_ekv(current, voltage, UT, local_kappa=local / 2, low=2e-9, high=2.2e-6)


def test_local_coupling_in_weak_inversion():
    assert model_fit.ekv_local_kappa(1e-12, 0.8, 1e-6) == pytest.approx(0.8, rel=1e-3)
    assert model_fit.ekv_local_kappa(1e-6, 0.8, 1e-6) < 0.8 * 0.7


def test_ekv_fit_needs_points():
    with pytest.raises(FitError, match="fewer than four"):
        model_fit.fit_ekv([1e-9, 2e-9], [0.1, 0.12], UT)


# CONVEYOR

def test_conveyor_known():
    rows = model_fit.read_table(CASES / "model_conveyor_known.csv", COLUMNS)
    params, rms = model_fit.fit_conveyor(rows, UT)
    assert params["log_kappa_weak"] == pytest.approx(0.93, rel=1e-3)
    assert params["log_specific"] == pytest.approx(44e-9, rel=1e-2)
    assert params["log_threshold"] == pytest.approx(0.18, abs=1e-4)
    assert params["copy_gain"] == pytest.approx(1.15, rel=1e-6)
    assert params["mean_gain"] == pytest.approx(1.12, rel=1e-6)
    assert params["input_rest"] == pytest.approx(0.54, rel=1e-6)
    assert params["input_slope"] == pytest.approx(0.002, rel=1e-6)
    assert rms < 1e-5
    local = model_fit.ekv_local_kappa(20e-9, 0.93, 44e-9)
    assert model_fit.log_slope_per_decade(params, UT) == pytest.approx(UT * math.log(10) / local, rel=1e-3)


# TRACKER

def tracker_record(tau, offset):
    time = [k * 2e-6 for k in range(3051)]
    vlog = [0.18 if t < 100e-6 else 0.185 for t in time]
    vmean = [0.18 + offset + (0.005 * (1 - math.exp(-(t - 100e-6) / tau)) if t >= 100e-6 else 0)
             for t in time]
    return time, vlog, vmean


def test_tracker_known():
    time, vlog, vmean = tracker_record(2e-3, 1e-3)
    tau, offset = model_fit.fit_tracker(time, vlog, vmean, 100e-6)
    assert tau == pytest.approx(2e-3, rel=5e-3)
    assert offset == pytest.approx(1e-3, rel=1e-6)


def test_tracker_slow_step_fails():
    time, vlog, vmean = tracker_record(20e-3, 0.0)
    with pytest.raises(FitError, match="63%"):
        model_fit.fit_tracker(time, vlog, vmean, 100e-6)


# COMPARATOR

def comparator_record(rise_at, fall_at):
    time = [k * 5e-6 for k in range(1201)]
    current = [-1.5e-9 + 1e-6 * (t if t <= 3e-3 else 6e-3 - t) for t in time]
    out, state = [], 0.0
    for level in current:
        if state == 0.0 and level > rise_at:
            state = 1.2
        elif state == 1.2 and level < fall_at:
            state = 0.0
        out.append(state)
    return time, current, out


@pytest.mark.parametrize("rise_at, fall_at", [(0.6e-9, -0.4e-9), (-0.2e-9, -0.9e-9)])
def test_switching_thresholds(rise_at, fall_at):
    time, current, out = comparator_record(rise_at, fall_at)
    rise, fall = model_fit.switching_thresholds(time, current, out, 0.6)
    # 5 us samples of a 1 nA/ms ramp place each threshold within 5 pA
    assert rise == pytest.approx(rise_at, abs=6e-12)
    assert fall == pytest.approx(fall_at, abs=6e-12)


def test_comparator_that_never_switches_fails():
    time, current, out = comparator_record(2e-9, -2e-9)
    with pytest.raises(FitError, match="never rises"):
        model_fit.switching_thresholds(time, current, out, 0.6)


def test_comparator_figures():
    trip, hysteresis = model_fit.comparator_figures((0.15e-9, -0.05e-9), (0.65e-9, -0.55e-9))
    assert trip == pytest.approx(0.05e-9, rel=1e-9)
    assert hysteresis == pytest.approx(0.5e-9, rel=1e-9)


@pytest.mark.parametrize("free, held, message", [
    ((-0.05e-9, 0.15e-9), (0.65e-9, -0.55e-9), "falls above"),
    ((0.15e-9, -0.05e-9), (0.15e-9, -0.05e-9), "no hysteresis"),
])
def test_comparator_figures_fail(free, held, message):
    with pytest.raises(FitError, match=message):
        model_fit.comparator_figures(free, held)


def test_value_at():
    assert model_fit.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(FitError, match="outside the record"):
        model_fit.value_at([0, 1, 2], [0, 10, 30], 2.5)


def test_crossing_direction():
    time = [0, 1, 2, 3, 4]
    value = [0, 2, 0, 2, 0]
    assert model_fit.first_crossing(time, value, 1, 0, 1) == pytest.approx(0.5)
    assert model_fit.first_crossing(time, value, 1, 0, -1) == pytest.approx(1.5)
    assert model_fit.first_crossing(time, value, 1, 1.6, 1) == pytest.approx(2.5)
    assert model_fit.first_crossing(time, value, 3, 0) is None


# NORMALIZER

NORMALIZER = {"diode_kappa_weak": 0.88, "diode_specific": 650e-9, "kappa_pair": 0.81,
              "ib": 10e-9, "normalizer_gain": 0.9, "normalizer_offset": -0.25e-9}
POINTS = ((20e-9, 20e-9), (54.3656e-9, 20e-9), (7.35759e-9, 20e-9))


def normalizer_rows(params, tail):
    return [{"i1": i1, "i2": i2, "iout": model_fit.normalizer_output(i1, i2, params, UT), "ib": tail}
            for i1, i2 in POINTS]


def test_normalizer_output_sign():
    assert model_fit.normalizer_output(40e-9, 20e-9, NORMALIZER, UT) > 2e-9
    assert model_fit.normalizer_output(20e-9, 40e-9, NORMALIZER, UT) < -2e-9


def test_normalizer_known():
    fitted = model_fit.fit_normalizer(normalizer_rows(NORMALIZER, 10e-9), NORMALIZER, UT)
    assert fitted["ib"] == 10e-9
    assert fitted["normalizer_gain"] == pytest.approx(0.9, rel=1e-9)
    assert fitted["normalizer_offset"] == pytest.approx(-0.25e-9, rel=1e-9)


def test_normalizer_doubled_tail_halves_gain():
    fitted = model_fit.fit_normalizer(normalizer_rows(NORMALIZER, 20e-9), NORMALIZER, UT)
    assert fitted["normalizer_gain"] == pytest.approx(0.45, rel=1e-9)


def test_normalizer_swapped_inputs_give_negative_gain():
    rows = normalizer_rows(NORMALIZER, 10e-9)
    for row in rows:
        row["iout"] = model_fit.normalizer_output(row["i2"], row["i1"], NORMALIZER, UT)
    assert model_fit.fit_normalizer(rows, NORMALIZER, UT)["normalizer_gain"] == pytest.approx(-0.9, rel=1e-9)


def test_normalizer_points_out_of_order_fail():
    rows = normalizer_rows(NORMALIZER, 10e-9)
    with pytest.raises(FitError, match="in that order"):
        model_fit.fit_normalizer([rows[0], rows[2], rows[1]], NORMALIZER, UT)
    with pytest.raises(FitError, match="three points"):
        model_fit.fit_normalizer(rows[:2], NORMALIZER, UT)


# TRIM DAC

def ideal_levels():
    return [(code - 15.5) * model_fit.LSB for code in range(32)]


@pytest.mark.parametrize("code", [1, 30])
def test_largest_step_in_either_place(code):
    levels = ideal_levels()
    for later in range(code, 32):
        levels[later] += 0.4 * model_fit.LSB
    assert model_fit.largest_step_lsb(levels) == pytest.approx(1.4, rel=1e-9)


def test_dac_table_out_of_order_fails():
    rows = [{"code": code, "idac": level} for code, level in enumerate(ideal_levels())]
    assert model_fit.dac_levels(rows)[16] == pytest.approx(0.5 * model_fit.LSB)
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(FitError, match="codes 0 to 31"):
        model_fit.dac_levels(rows)


# COMPARISON

def transfer_points(errors):
    transistor, model = [], []
    for (level, ratio), error in errors:
        isum = 10e-9 * (ratio - 1) / (ratio + 1)
        transistor.append((level, ratio * level, level, isum, 10e-9))
        model.append((level, ratio * level, level, isum + error))
    return transistor, model


def test_transfer_error_known():
    transistor, model = transfer_points([((20e-9, 2.0), 0.1e-9), ((63e-9, 0.5), -0.3e-9)])
    error, point = model_fit.transfer_error(transistor, model)
    assert error == pytest.approx(-3.0, rel=1e-9)
    assert point[0] == 63e-9


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_worst_in_either_order(order):
    transistor, model = transfer_points([((20e-9, 2.0), 0.2e-9), ((200e-9, 3.0), -0.5e-9)][::order])
    error, point = model_fit.transfer_error(transistor, model)
    assert error == pytest.approx(-5.0, rel=1e-9)
    assert point[0] == 200e-9


def test_transfer_against_half_ib():
    transistor, model = transfer_points([((20e-9, 2.0), 0.2e-9)])
    halved = [row[:4] + (5e-9,) for row in transistor]
    assert model_fit.transfer_error(halved, model)[0] == pytest.approx(4.0, rel=1e-9)


def test_transfer_mismatched_points_fail():
    transistor, model = transfer_points([((20e-9, 2.0), 0.0), ((20e-9, 3.0), 0.0)])
    with pytest.raises(FitError, match="same points"):
        model_fit.transfer_error(transistor, model[:1])
    with pytest.raises(FitError, match="is not transistor point"):
        model_fit.transfer_error(transistor, model[::-1])


def test_pattern_bits():
    assert model_fit.pattern_bits(0xF2C8, 16) == [1, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0]
    bits = model_fit.pattern_bits(0xF2C8A5A500FF0D37, 64)
    assert sum(bits) == 32
    assert bits[:4] == [1, 1, 1, 1] and bits[-4:] == [0, 1, 1, 1]
    with pytest.raises(FitError, match="does not fit"):
        model_fit.pattern_bits(0x1F, 4)


def test_bit_errors():
    sent = [1, 0, 1, 1]
    assert model_fit.bit_errors(sent, [1, 0, 1, 1]) == 0
    assert model_fit.bit_errors(sent, [0, 1, 0, 0]) == 4
    # an unknown output level counts as an error
    assert model_fit.bit_errors(sent, [1, 0, -1, 1]) == 1
    with pytest.raises(FitError, match="decoded against"):
        model_fit.bit_errors(sent, [1, 0, 1])


# MODEL PARAMETER FILE AND TRANSFER IN ICARUS

def run_model(tmp_path, params):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "transfer.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/slicer_model.sv"),
                            str(ROOT / "model/transfer_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    out = tmp_path / "out.csv"
    return subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}",
                           f"+points={CASES / 'model_points.txt'}", f"+out={out}"],
                          capture_output=True, text=True), out


def test_model_transfer_matches_equation(tmp_path):
    result, out = run_model(tmp_path, CASES / "model_params_known.txt")
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    params = {"diode_kappa_weak": 0.88, "diode_specific": 6.5e-7, "kappa_pair": 0.81, "ib": 9.0e-9,
              "normalizer_gain": 0.95, "normalizer_offset": -2.0e-10}
    rows = model_fit.read_table(out, ("level", "i1", "i2", "isum"))
    assert len(rows) == 4
    for row in rows:
        expected = model_fit.normalizer_output(row["i1"], row["i2"], params, UT)
        assert row["isum"] == pytest.approx(expected, rel=1e-6, abs=1e-15)
    assert rows[0]["isum"] < 0 < rows[2]["isum"]


@pytest.mark.parametrize("name, message", [
    ("model_params_garbled.txt", "does not read as name and value"),
    ("model_params_unknown.txt", "unknown parameter ib_tail"),
    ("model_params_absent.txt", "cannot open"),
])
def test_model_parameter_file_fails(tmp_path, name, message):
    result, _ = run_model(tmp_path, CASES / name)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
