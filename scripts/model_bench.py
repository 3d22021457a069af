#!/usr/bin/env python3
"""Block sweeps at one corner, the model's parameters fitted to them, the model against the transistors,
and the longest run of equal bits that the model decodes."""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PATTERN = 0xF2C8A5A500FF0D37
PATTERN_BITS = 64
PATTERN_LEVELS = (20e-9, 200e-9)
RUN_LONGEST = 64        # bits
RUN_SETTLE = 16         # alternating bits around each run

# drawn devices whose couplings the datasheet reports, as (name, file, instance)
DEVICES = (
    ("log", "circuits/conveyor.spice", "XML1"),
    ("copy", "circuits/conveyor.spice", "XMA1"),
    ("mean", "circuits/conveyor.spice", "XMB1"),
    ("diode", "circuits/normalizer.spice", "XQ1"),
    ("pair", "circuits/normalizer.spice", "XQ3"),
)
TAIL = ("circuits/normalizer.spice", "XQ5")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


# DECKS

def compose_deck(template, env, params):
    """The template with the corner's header, the cells, the kit's logic cells and the parameters."""
    lines = (ROOT / template).read_text().splitlines()
    stdcells = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise BenchError(f"no kit logic cells at {stdcells}")
    head = [lines[0],
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {stdcells}"]
    head += [f".param {name}={value:.9g}" for name, value in params.items()]
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(benches/\S+)", line)
        body.append(f".include {ROOT / match.group(1)}" if match else line)
    return "\n".join(head + body) + "\n"


def run_spice(name, template, env, params=None):
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose_deck(template, env, params or {}))
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    with open(folder / "model_cpu.csv", "a") as handle:
        handle.write(f"{name},{usage.ru_utime + usage.ru_stime:.2f}\n")
    text = log.read_text()
    errors = [line for line in text.splitlines()
              if line.startswith("Error") or "failed!" in line or "Fatal" in line]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {returncode}"
        raise BenchError(f"{name}: {detail} (see {log})")
    return folder


def run_icarus(name, sources, plusargs, env):
    folder = Path(env["SIGNOFF_DIR"])
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                               cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        if build.returncode != 0:
            raise BenchError(f"{name}: iverilog failed (see {log})")
        run = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=folder, stdout=handle,
                             stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"{name}: simulation failed (see {log})")
    return text


# BLOCK SWEEPS

def drawn_devices():
    found = {}
    for name, path, instance in DEVICES + (("tail",) + TAIL,):
        found[name] = model_fit.device_size((ROOT / path).read_text(), instance)
    return found


def device_sweeps(env, devices, ut):
    params = {}
    for name, size in devices.items():
        params.update({f"{name}_w": size["w"], f"{name}_l": size["l"], f"{name}_ng": size["ng"]})
    folder = run_spice("model_devices", "benches/model/devices.sp", env, params)
    couplings = {}
    for name, _, _ in DEVICES:
        polarity = -1 if "pmos" in devices[name]["model"] else 1
        gate, (current,) = model_fit.read_wrdata(folder / f"gate_{name}.txt", 1)
        couplings[f"kappa_{name}"] = model_fit.gate_coupling(gate, current, ut, polarity)
        source, (current,) = model_fit.read_wrdata(folder / f"source_{name}.txt", 1)
        couplings[f"eta_{name}"] = model_fit.source_coupling(source, current, ut, polarity)
    # input diode law over the transfer sweep's currents, held to its coupling at 20 nA
    current, (voltage,) = model_fit.read_wrdata(folder / "connected.txt", 1)
    law = model_fit.fit_ekv(current, voltage, ut, local_kappa=couplings["kappa_diode"], low=2e-9, high=2.2e-6)
    return couplings, law


def comparator_sweep(env):
    folder = run_spice("model_comparator", "benches/model/comparator.sp", env)
    time, (out, isum_voltage, bias_voltage, current, enable) = model_fit.read_wrdata(folder / "comparator.txt", 5)
    half = float(env["SIGNOFF_VDD"]) / 2

    # first ramps with hysteresis off, second with it on
    turn = model_fit.first_crossing(time, enable, half, time[0], 1)
    if turn is None:
        raise FitError("the comparator's hysteresis never comes on")
    split = next(index for index, moment in enumerate(time) if moment >= turn)
    free, held = slice(0, split), slice(split, None)
    free_thresholds = model_fit.switching_thresholds(time[free], current[free], out[free], half)
    held_thresholds = model_fit.switching_thresholds(time[held], current[held], out[held], half)
    trip, hysteresis = model_fit.comparator_figures(free_thresholds, held_thresholds)

    # Input node voltage and master bias where the output rises with hysteresis off. The master
    # bias counts as the transfer bench counts it, 10 nA and the loss in the source's 1 GOhm.
    crossing = model_fit.first_crossing(time[free], out[free], half, time[0], 1)
    return {
        "comparator_trip": trip,
        "comparator_hysteresis": hysteresis,
        "isum_rest": model_fit.value_at(time, isum_voltage, crossing),
        "master_ib": 10e-9 + model_fit.value_at(time, bias_voltage, crossing) / 1e9,
    }


def dac_sweep(env, rest):
    folder = run_spice("model_trim_dac", "benches/model/trim_dac.sp", env, {"isum_rest": rest})
    return model_fit.dac_levels(model_fit.read_table(folder / "trim_dac.csv", ("code", "idac")))


def normalizer_sweep(env, devices, rest, params, ut):
    tail = devices["tail"]
    folder = run_spice("model_normalizer", "benches/model/normalizer.sp", env,
                       {"isum_rest": rest, "tail_w": tail["w"], "tail_l": tail["l"], "tail_ng": tail["ng"]})
    rows = model_fit.read_table(folder / "normalizer.csv", ("i1", "i2", "iout", "ib"))
    return model_fit.fit_normalizer(rows, params, ut)


def conveyor_sweep(env, rest, ut):
    folder = run_spice("model_conveyor", "benches/model/conveyor.sp", env, {"isum_rest": rest})
    rows = model_fit.read_table(folder / "conveyor.csv", ("ienv", "vlog", "i1", "i2", "input"))
    return model_fit.fit_conveyor(rows, ut)


def tracker_sweep(env, rest):
    folder = run_spice("model_tracker", "benches/model/tracker.sp", env, {"isum_rest": rest})
    levels = model_fit.read_table(folder / "tracker.csv", ("level", "vlog", "vmean"))
    time, (vlog, vmean) = model_fit.read_wrdata(folder / "tracker_step.txt", 2)
    tau, _ = model_fit.fit_tracker(time, vlog, vmean, 100e-6)
    if len(levels) != 2:
        raise FitError("the tracker offset needs its two levels")
    low, high = levels
    offsets = [row["vmean"] - row["vlog"] for row in levels]
    return {
        "tracker_tau": tau,
        "tracker_offset": offsets[0],
        "tracker_offset_slope": (offsets[1] - offsets[0]) / (high["vlog"] - low["vlog"]),
        "tracker_offset_vlog": low["vlog"],
    }, offsets


# MODEL RUNS

def write_parameters(path, params, corner):
    lines = [f"# slicer model parameters at {corner}, written by scripts/model_bench.py"]
    lines += [f"{name} {value:.9e}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def model_transfer(env, transistor, params_path):
    folder = Path(env["SIGNOFF_DIR"])
    points = folder / "model_transfer_points.txt"
    points.write_text("".join(f"{row['level']:.9e} {row['i1']:.9e} {row['i2']:.9e}\n" for row in transistor))
    out = folder / "model_transfer_out.csv"
    run_icarus("model_transfer", ["model/slicer_model.sv", "model/transfer_tb.sv"],
               [f"+model_params={params_path}", f"+points={points}", f"+out={out}"], env)
    model = model_fit.read_table(out, ("level", "i1", "i2", "isum"))
    return [(row["level"], row["i1"], row["i2"], row["isum"]) for row in model]


def model_record(env, params_path, name, sent):
    """Sends a bit record through the model after its trim search, at both levels, and returns
    the testbench's samples at mid-bit for each level, checked against the record."""
    folder = Path(env["SIGNOFF_DIR"])
    record = folder / f"{name}_record.txt"
    record.write_text("".join(f"{bit}\n" for bit in sent))
    out = folder / f"{name}.csv"
    text = run_icarus(name, ["model/slicer_model.sv", "model/record_tb.sv", "rtl/trim_sar.sv"],
                      [f"+model_params={params_path}", f"+record={record}", f"+out={out}"], env)
    if f"bits = {len(sent)}" not in text:
        raise BenchError(f"{name}: the testbench did not read the {len(sent)} bits of {record}")
    trimmed = dict(re.findall(r"^trimmed_(\d+) = (\d)$", text, re.MULTILINE))
    rows = model_fit.read_table(out, ("level_na", "bit", "sent", "decoded", "isum", "code"))

    samples = {}
    for level in PATTERN_LEVELS:
        level_name = f"{level * 1e9:.0f}"
        if trimmed.get(level_name) != "1":
            raise BenchError(f"{name} at {level_name} nA: trim not done before the record")
        own = [row for row in rows if abs(row["level_na"] - level * 1e9) < 1e-6]
        if [int(row["bit"]) for row in own] != list(range(len(sent))):
            raise BenchError(f"{name} at {level_name} nA: bits missing in {out}")
        if [int(row["sent"]) for row in own] != sent:
            raise BenchError(f"{name} at {level_name} nA: the testbench sent another record")
        samples[level_name] = own
    return samples


def model_pattern(env, params_path):
    sent = model_fit.pattern_bits(PATTERN, PATTERN_BITS)
    samples = model_record(env, params_path, "model_pattern", sent)
    errors = {name: model_fit.bit_errors(sent, [int(row["decoded"]) for row in own]) for name, own in samples.items()}
    codes = {name: int(own[0]["code"]) for name, own in samples.items()}
    return errors, codes


def fit_model(env, ut, devices):
    """The model's parameters from the block sweeps, with what the figures need besides."""
    couplings, diode = device_sweeps(env, devices, ut)
    comparator = comparator_sweep(env)
    rest = comparator["isum_rest"]
    levels = dac_sweep(env, rest)
    params = {"ut": ut}
    params.update(couplings)
    params["diode_kappa_weak"] = diode["kappa"]
    params["diode_specific"] = diode["specific"]
    params.update(normalizer_sweep(env, devices, rest, params, ut))
    conveyor, conveyor_residual = conveyor_sweep(env, rest, ut)
    params.update(conveyor)
    tracker, offsets = tracker_sweep(env, rest)
    params.update(tracker)

    params["comparator_trip"] = comparator["comparator_trip"]
    params["comparator_hysteresis"] = comparator["comparator_hysteresis"]
    params.update({f"dac_{code:02d}": level for code, level in enumerate(levels)})
    sweeps = {"couplings": couplings, "diode": diode, "comparator": comparator, "levels": levels,
              "conveyor_residual": conveyor_residual, "offsets": offsets}
    return params, sweeps


def measure(env):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / "model_cpu.csv").write_text("run,cpu_s\n")
    ut = model_fit.thermal_voltage(float(env["SIGNOFF_TEMP"]))
    devices = drawn_devices()

    # The transistor transfer is the longest run, so it goes alongside the block sweeps.
    failure = []

    def transfer_run():
        try:
            run_spice("model_transfer_spice", "benches/transfer.sp", env)
        except BenchError as error:
            failure.append(error)

    transfer_thread = threading.Thread(target=transfer_run)
    transfer_thread.start()
    try:
        params, sweeps = fit_model(env, ut, devices)
    finally:
        transfer_thread.join()
    if failure:
        raise failure[0]

    couplings, diode, comparator = sweeps["couplings"], sweeps["diode"], sweeps["comparator"]
    levels, conveyor_residual, offsets = sweeps["levels"], sweeps["conveyor_residual"], sweeps["offsets"]
    params_path = folder / "model_params.txt"
    write_parameters(params_path, params, env["SIGNOFF_CORNER"])

    # TRANSFER
    transistor = model_fit.read_table(folder / "transfer.csv", ("level", "i1", "i2", "isum", "ib"))
    model = model_transfer(env, transistor, params_path)
    measured = [(row["level"], row["i1"], row["i2"], row["isum"], row["ib"]) for row in transistor]
    error, worst = model_fit.transfer_error(measured, model)
    with open(folder / "model_transfer.csv", "w") as handle:
        handle.write("level,i1,i2,isum_transistor,isum_model,ib\n")
        for theirs, ours in zip(measured, model):
            values = theirs[:4] + (ours[3], theirs[4])
            handle.write(",".join(f"{value:.9e}" for value in values) + "\n")

    # PATTERN AND RUN LENGTH
    errors, codes = model_pattern(env, params_path)
    runs = model_run_length(env, params_path, params)

    ib = comparator["master_ib"]
    figures = {
        "transfer_error_pct": abs(error),
        "transfer_signed_error_pct": error,
        "transfer_worst_level_na": worst[0] * 1e9,
        "transfer_worst_ratio": worst[1] / worst[2],
        "pattern_errors": sum(errors.values()),
    }
    figures.update({f"pattern_errors_{name}n": count for name, count in errors.items()})
    figures.update({f"trim_code_{name}n": code for name, code in codes.items()})
    for name, _, _ in DEVICES:
        figures[f"kappa_{name}"] = couplings[f"kappa_{name}"]
        figures[f"eta_{name}"] = couplings[f"eta_{name}"]
    figures.update({
        "tracker_tau_ms": params["tracker_tau"] * 1e3,
        "tracker_offset_mv": offsets[0] * 1e3,
        "tracker_offset_200n_mv": offsets[1] * 1e3,
        "ib_na": params["ib"] * 1e9,
        "normalizer_gain": params["normalizer_gain"],
        "normalizer_offset_pct": 100 * params["normalizer_offset"] / ib,
        "comparator_offset_pct": -100 * comparator["comparator_trip"] / ib,
        "comparator_hysteresis_pct": 100 * comparator["comparator_hysteresis"] / ib,
        "log_slope_mv_dec": model_fit.log_slope_per_decade(params, ut) * 1e3,
        "log_fit_rms_mv": conveyor_residual * 1e3,
        "copy_gain": params["copy_gain"],
        "mean_gain": params["mean_gain"],
        "diode_kappa_weak": diode["kappa"],
        "diode_specific_na": diode["specific"] * 1e9,
        "diode_fit_rms_mv": diode["rms"] * 1e3,
        "dac_largest_step_lsb": model_fit.largest_step_lsb(levels),
    })
    figures.update(run_length_figures(runs))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


# RUN LENGTH

def model_run_length(env, params_path, params):
    """Bit errors against the run length at both levels, the longest clean run, and how far isum
    stays past the releasing threshold at the end of the longest runs."""
    folder = Path(env["SIGNOFF_DIR"])
    sent, owners = model_fit.run_length_record(RUN_LONGEST, RUN_SETTLE)
    samples = model_record(env, params_path, "model_run_length", sent)

    last_one, last_zero = model_fit.run_ends(RUN_LONGEST, RUN_SETTLE)
    trip, hysteresis = params["comparator_trip"], params["comparator_hysteresis"]
    results = {}
    for name, own in samples.items():
        errors = model_fit.run_errors(sent, [int(row["decoded"]) for row in own], owners)
        margin = min(own[last_one]["isum"] - (trip - hysteresis), (trip + hysteresis) - own[last_zero]["isum"])
        results[name] = {"errors": errors, "longest": model_fit.longest_clean_run(errors), "margin": margin,
                         "code": int(own[0]["code"])}

    with open(folder / "model_run_length_errors.csv", "w") as handle:
        handle.write("length," + ",".join(f"errors_{name}n" for name in results) + "\n")
        for length in range(1, RUN_LONGEST + 1):
            handle.write(f"{length}," + ",".join(str(result["errors"][length]) for result in results.values()) + "\n")
    return results


def run_length_figures(results):
    figures = {f"longest_run_{name}n": result["longest"] for name, result in results.items()}
    figures["longest_run"] = min(result["longest"] for result in results.values())
    figures["longest_run_tried"] = RUN_LONGEST
    figures.update({f"run_hold_margin_{name}n_na": result["margin"] * 1e9 for name, result in results.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        env = environment()
        figures = measure(env)
    except (BenchError, FitError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
