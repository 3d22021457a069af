import csv
import math
import re

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LEVEL_20N = 20e-9
LSB = 0.4 * 10e-9 / 31

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# NETLIST

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def device_size(netlist, instance):
    """Model, W, L and fingers of one MOS instance in a SPICE subcircuit text."""
    for line in netlist.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].lower() != instance.lower():
            continue
        if len(fields) < 6:
            raise FitError(f"{instance}: too few fields in {line.strip()!r}")
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        try:
            return {
                "model": fields[5],
                "w": spice_number(values["w"]),
                "l": spice_number(values["l"]),
                "ng": int(spice_number(values.get("ng", "1"))),
            }
        except KeyError as error:
            raise FitError(f"{instance}: no {error.args[0]} in {line.strip()!r}") from error
    raise FitError(f"no instance {instance} in the netlist")


# FILES

def numbers(path, number, cells):
    """The cells of one line as finite floats."""
    try:
        values = [float(cell) for cell in cells]
    except ValueError as error:
        raise FitError(f"{path}:{number}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{path}:{number}: value is not finite")
    return values


def read_table(path, columns):
    """Rows of a CSV file with the given header, as floats."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from error
    if not rows or [cell.strip() for cell in rows[0]] != list(columns):
        raise FitError(f"{path}: header must be {','.join(columns)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise FitError(f"{path}:{number}: expected {len(columns)} fields, found {len(row)}")
        table.append(dict(zip(columns, numbers(path, number, row))))
    if not table:
        raise FitError(f"{path}: no rows")
    return table


def read_wrdata(path, traces):
    """Columns of an ngspice wrdata file: the scale, then one column a trace."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise FitError(f"{path}: no data")
    # wrdata repeats the scale before every trace
    width = 2 * traces
    scale = []
    columns = [[] for _ in range(traces)]
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width:
            raise FitError(f"{path}:{number}: expected {width} fields, found {len(fields)}")
        values = numbers(path, number, fields)
        scale.append(values[0])
        for trace in range(traces):
            columns[trace].append(values[2 * trace + 1])
    return scale, columns


# DEVICE COUPLINGS

def line_fit(x, y):
    """Slope and intercept of the least-squares line through the points."""
    if len(x) != len(y) or len(x) < 2:
        raise FitError("a line needs two points or more")
    mean_x = sum(x) / len(x)
    mean_y = sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise FitError("a line needs two distinct abscissae")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def log_slope(voltage, current):
    """d ln|I| / dV over a short sweep, 1/V."""
    if any(value == 0 for value in current):
        raise FitError("a current of zero has no logarithm")
    return line_fit(voltage, [math.log(abs(value)) for value in current])[0]


def gate_coupling(gate, current, ut, polarity=1):
    """kappa = (UT/ID) dID/dVG, with polarity -1 for a PMOS, whose voltages count down from its bulk."""
    return polarity * ut * log_slope(gate, current)


def source_coupling(source, current, ut, polarity=1):
    """eta = -(UT/ID) dID/dVS at fixed gate and bulk, with polarity as for the gate."""
    return -polarity * ut * log_slope(source, current)


# EKV LAW

def ekv_overdrive(current, kappa, specific, ut):
    """Gate drive above threshold that carries a current in the EKV interpolation, V."""
    root = math.sqrt(current / specific)
    return 2 * ut / kappa * math.log(math.expm1(root))


def ekv_local_kappa(current, kappa, specific):
    """(UT/ID) dID/dVG of the EKV law at a current."""
    root = math.sqrt(current / specific)
    return kappa * math.expm1(root) / (root * math.exp(root))


def golden_minimum(function, left, right, steps=120):
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if function(inner_left) < function(inner_right):
            right = inner_right
        else:
            left = inner_left
    return (left + right) / 2


def fit_ekv(current, voltage, ut, local_kappa=None, reference=LEVEL_20N, low=1e-9, high=1e-6):
    """Weak-inversion gate coupling, specific current and threshold of an EKV law through a
    sweep of gate voltage against current.

    With local_kappa the law is held to that gate coupling at the reference current, which
    leaves the specific current alone to fit. Otherwise the coupling is fitted as well. For a
    given coupling and specific current the threshold is the mean residual."""
    points = [(i, v) for i, v in zip(current, voltage) if low <= i <= high]
    if len(points) < 4:
        raise FitError("the sweep has fewer than four points in range")

    def coupling(specific, kappa):
        if local_kappa is None:
            return kappa
        root = math.sqrt(reference / specific)
        return local_kappa * root * math.exp(root) / math.expm1(root)

    def solve(log_specific, kappa):
        specific = math.exp(log_specific)
        weak = coupling(specific, kappa)
        drives = [ekv_overdrive(i, weak, specific, ut) for i, _ in points]
        threshold = sum(v - d for (_, v), d in zip(points, drives)) / len(points)
        error = sum((v - threshold - d) ** 2 for (_, v), d in zip(points, drives))
        return error, weak, specific, threshold

    edges = (math.log(1e-10), math.log(1e-4))

    def best_specific(kappa):
        return golden_minimum(lambda x: solve(x, kappa)[0], *edges)

    if local_kappa is None:
        kappa = golden_minimum(lambda k: solve(best_specific(k), k)[0], 0.3, 1.6, steps=60)
        if min(kappa - 0.3, 1.6 - kappa) < 1e-3:
            raise FitError("the gate coupling is at the edge of the search")
    else:
        kappa = local_kappa
    log_specific = best_specific(kappa)
    if min(log_specific - edges[0], edges[1] - log_specific) < 1e-3:
        raise FitError("the specific current is at the edge of the search")
    error, weak, specific, threshold = solve(log_specific, kappa)
    return {"kappa": weak, "specific": specific, "threshold": threshold,
            "rms": math.sqrt(error / len(points))}


# CONVEYOR

def fit_conveyor(rows, ut, low=4e-9, high=600e-9):
    """Law of vlog against the pin current, gains of the I1 copy and the I2 transistor at 20 nA,
    and the input node voltage against the decade of current."""
    used = [row for row in rows if low * 0.999 <= row["ienv"] <= high * 1.001]
    if len(used) < 4:
        raise FitError("the conveyor sweep has fewer than four levels in range")
    law = fit_ekv([row["ienv"] for row in used], [row["vlog"] for row in used], ut, low=low * 0.999,
                  high=high * 1.001)
    decades = [math.log10(row["ienv"] / LEVEL_20N) for row in used]
    copy_gain = 10 ** line_fit(decades, [math.log10(row["i1"] / row["ienv"]) for row in used])[1]
    mean_gain = 10 ** line_fit(decades, [math.log10(row["i2"] / row["ienv"]) for row in used])[1]
    input_slope, input_rest = line_fit(decades, [row["input"] for row in used])
    return {
        "log_kappa_weak": law["kappa"],
        "log_specific": law["specific"],
        "log_threshold": law["threshold"],
        "copy_gain": copy_gain,
        "mean_gain": mean_gain,
        "input_rest": input_rest,
        "input_slope": input_slope,
    }, law["rms"]


def log_slope_per_decade(params, ut, current=LEVEL_20N):
    """dvlog / dlog10(ienv) of the conveyor law at a current, V."""
    local = ekv_local_kappa(current, params["log_kappa_weak"], params["log_specific"])
    return ut * math.log(10) / local


# TRACKER

def first_crossing(time, value, level, after, direction=0):
    """Time at which value first crosses level in an interval that starts at or after a given
    time; direction +1 counts rising crossings only, -1 falling ones, 0 both."""
    for index in range(1, len(time)):
        if time[index - 1] < after:
            continue
        below = value[index - 1] - level
        above = value[index] - level
        if direction > 0 and not below < 0 <= above:
            continue
        if direction < 0 and not below > 0 >= above:
            continue
        if below == 0 and direction == 0:
            return time[index - 1]
        if below * above <= 0 and below != above:
            share = below / (below - above)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def fit_tracker(time, vlog, vmean, step_time):
    """Offset and time constant of the follower from a step of vlog."""
    before = [index for index, t in enumerate(time) if t < step_time]
    if not before or time[-1] <= step_time:
        raise FitError("the tracker record does not span its step")
    start = before[-1]
    offset = vmean[start] - vlog[start]
    target = vmean[start] + (1 - math.exp(-1)) * (vlog[-1] - vlog[start])
    crossing = first_crossing(time, vmean, target, step_time)
    if crossing is None:
        raise FitError("vmean does not reach 63% of the step")
    return crossing - step_time, offset


# COMPARATOR

def value_at(time, value, moment):
    """Linear interpolation of a record at one time."""
    for index in range(1, len(time)):
        if time[index - 1] <= moment <= time[index]:
            span = time[index] - time[index - 1]
            share = (moment - time[index - 1]) / span if span > 0 else 0.0
            return value[index - 1] + share * (value[index] - value[index - 1])
    raise FitError(f"time {moment} is outside the record")


def switching_thresholds(time, current, output, half):
    """Test currents at which the output rises and then falls, on one ramp up and down."""
    rise = first_crossing(time, output, half, time[0], 1)
    if rise is None:
        raise FitError("the comparator output never rises")
    fall = first_crossing(time, output, half, rise, -1)
    if fall is None:
        raise FitError("the comparator output never falls")
    return value_at(time, current, rise), value_at(time, current, fall)


def comparator_figures(free, held):
    """Trip current and hysteresis from the (rise, fall) thresholds of a ramp with hysteresis
    off and one with it on.

    The decision delay moves both thresholds of a ramp outward by the same current, so the
    midpoint of the first pair is the trip, and its half-width, the delay alone, is taken off
    the half-width of the second."""
    delay = (free[0] - free[1]) / 2
    if delay < 0:
        raise FitError("the comparator falls above the current where it rises with hysteresis off")
    hysteresis = (held[0] - held[1]) / 2 - delay
    if hysteresis <= 0:
        raise FitError("the comparator shows no hysteresis")
    return (free[0] + free[1]) / 2, hysteresis


# NORMALIZER

def pair_ratio(i1, i2, params, ut):
    """Output pair, I1 side against I2 side, from the input diodes' law."""
    kappa, specific = params["diode_kappa_weak"], params["diode_specific"]
    drive = ekv_overdrive(i1, kappa, specific, ut) - ekv_overdrive(i2, kappa, specific, ut)
    return math.exp(params["kappa_pair"] * drive / ut)


def normalizer_output(i1, i2, params, ut):
    ratio = pair_ratio(i1, i2, params, ut)
    return params["normalizer_gain"] * params["ib"] * (ratio - 1) / (ratio + 1) + params["normalizer_offset"]


def fit_normalizer(rows, params, ut):
    """Gain and offset of the gain cell from its balance point and one point either side, with IB
    from the tail.

    rows are (balance, I1 high, I1 low). The gain is the output span between the two outer
    points against what IB (r - 1)/(r + 1) gives there, r being the output pair's ratio from the
    diodes' law, and the offset is the output at balance."""
    if len(rows) != 3:
        raise FitError("the normalizer sweep needs three points")
    balance, high, low = rows
    if not (balance["i1"] == balance["i2"] and high["i1"] > high["i2"] and low["i1"] < low["i2"]):
        raise FitError("the normalizer points are not balance, I1 high and I1 low in that order")
    ib = balance["ib"]
    if ib <= 0:
        raise FitError("the tail current is not positive")

    def share(row):
        ratio = pair_ratio(row["i1"], row["i2"], params, ut)
        return (ratio - 1) / (ratio + 1)

    gain = (high["iout"] - low["iout"]) / (ib * (share(high) - share(low)))
    return {"ib": ib, "normalizer_gain": gain, "normalizer_offset": balance["iout"] - gain * ib * share(balance)}


# TRIM DAC

def dac_levels(rows):
    codes = [int(row["code"]) for row in rows]
    if codes != list(range(32)):
        raise FitError("the DAC table must hold codes 0 to 31 in order")
    return [row["idac"] for row in rows]


def largest_step_lsb(levels):
    return max((b - a) / LSB for a, b in zip(levels, levels[1:]))


# COMPARISON

def transfer_error(transistor, model):
    """Largest model minus transistor difference in % of full scale, with the transistor point.

    transistor holds (level, i1, i2, isum, ib) and model (level, i1, i2, isum) at the same points.
    Full scale is IB, the master bias of each transistor point. The output spans +/- IB, so this
    counts an error twice against the span."""
    if not transistor or len(transistor) != len(model):
        raise FitError("the model and the transistors must have the same points")
    worst = None
    for ours, theirs in zip(model, transistor):
        if any(abs(a - b) > 1e-6 * abs(b) for a, b in zip(ours[:3], theirs[:3])):
            raise FitError(f"model point {ours[:3]} is not transistor point {theirs[:3]}")
        if theirs[4] <= 0:
            raise FitError(f"IB of point {theirs[:3]} is not positive")
        error = 100 * (ours[3] - theirs[3]) / theirs[4]
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, theirs)
    return worst


def pattern_bits(word, length):
    """Bits of a pattern word, first bit first (most significant first)."""
    if word < 0 or word >= 1 << length:
        raise FitError(f"pattern {word:#x} does not fit {length} bits")
    return [(word >> (length - 1 - index)) & 1 for index in range(length)]


def bit_errors(sent, decoded):
    if len(sent) != len(decoded):
        raise FitError(f"{len(decoded)} bits decoded against {len(sent)} sent")
    return sum(1 for a, b in zip(sent, decoded) if b not in (0, 1) or a != b)


# RUN LENGTH

def run_length_record(longest, settle):
    """Bits of the run-length record, first bit first, and the run length each bit counts against.

    The record opens with settle alternating bits, and then every length from 1 to longest gets a
    block of a run of ones, settle alternating bits, a run of zeros and settle alternating bits
    again. Each block is balanced and starts with the tracker settled. The bits after a run count
    against its length, because the tracker's drift shows there. The opening bits count against
    length 1."""
    if longest < 1:
        raise FitError("the record needs one run length or more")
    if settle < 2 or settle % 2:
        raise FitError(f"{settle} alternating bits do not keep the record balanced")
    alternating = [1, 0] * (settle // 2)
    bits = list(alternating)
    owners = [1] * settle
    for length in range(1, longest + 1):
        block = [1] * length + alternating[::-1] + [0] * length + alternating
        bits += block
        owners += [length] * len(block)
    return bits, owners


def run_ends(length, settle):
    """Indices of the last bit of the run of ones and of the run of zeros of one length."""
    start = settle + (length - 1) * (length + 2 * settle)
    return start + length - 1, start + 2 * length + settle - 1


def run_errors(sent, decoded, owners):
    """Bit errors counted against each run length, in increasing length."""
    if len(owners) != len(sent):
        raise FitError(f"{len(owners)} run lengths against {len(sent)} bits sent")
    if len(decoded) != len(sent):
        raise FitError(f"{len(decoded)} bits decoded against {len(sent)} sent")
    errors = {}
    for length in sorted(set(owners)):
        chosen = [index for index, owner in enumerate(owners) if owner == length]
        errors[length] = bit_errors([sent[index] for index in chosen], [decoded[index] for index in chosen])
    return errors


def longest_clean_run(errors):
    """Largest run length decoded with no error where every shorter length was also clean."""
    lengths = sorted(errors)
    if lengths != list(range(1, len(lengths) + 1)):
        raise FitError("the run lengths must run from 1 without a gap")
    longest = 0
    for length in lengths:
        if errors[length]:
            break
        longest = length
    return longest
