#!/usr/bin/env python3
"""tap_path parameters from the block runs' printed figures, and the model against the transistors."""

import argparse
import cmath
import math
import sys

LOADS = {"light": 22e-12, "heavy": 220e-12}
LEVELS = {"bottom": 0.15, "low": 0.3, "high": 0.9}
BUS_LEVELS = (200, 300, 400, 450, 550, 600, 650, 750, 800, 900, 1200)
TAP_LEVELS = 4

# the level at which ratio6 and ratio7 are given, the first level of the tap run
RATIO_LEVEL = 2.7

# largest rms error that the ratio parabola may leave
RATIO_SPREAD = 100e-6

# the bus knee never falls below a thermal voltage, so that the model stays smooth
KNEE_FLOOR = 0.02

# every judged deck reads both paths
PADS = ("aout", "aoutb")

# fitted loop gain spans this band about the unity-gain frequency
FIT_LOW = 20e3
FIT_HIGH = 20e6


class MeasureError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where} = '{text}' is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{where} is not finite")
    return value


def read_figures(path, names):
    """Values of 'NAME = VALUE' lines, as ngspice's echo and print write them."""
    lines = read_lines(path)
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            found[words[0]] = finite_number(words[2], f"{path}: {words[0]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def read_loop(path):
    """(frequency, loop gain, pad transfer) from a wrdata file of two complex vectors."""
    lines = [line.split() for line in read_lines(path) if line.strip()]
    points = []
    for number, words in enumerate(lines, start=1):
        if len(words) != 5:
            raise MeasureError(f"{path}:{number}: expected frequency and two complex values")
        try:
            frequency, gain_re, gain_im, pad_re, pad_im = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        points.append((frequency, complex(gain_re, gain_im), complex(pad_re, pad_im)))
    band = [point for point in points if FIT_LOW <= point[0] <= FIT_HIGH]
    if len(band) < 20:
        raise MeasureError(f"{path}: {len(band)} points between {FIT_LOW:g} and {FIT_HIGH:g} Hz")
    return band[::4]


def softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def least_squares(residuals, start, iterations=300):
    """Levenberg-Marquardt on a list of residuals, with a numerical Jacobian."""
    point = list(start)
    current = residuals(point)
    cost = sum(value * value for value in current)
    damping = 1e-2
    size = len(point)
    for _ in range(iterations):
        columns = []
        for k in range(size):
            shifted = list(point)
            shifted[k] += 1e-6
            columns.append([(a - b) / 1e-6 for a, b in zip(residuals(shifted), current)])
        normal = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(size)] for i in range(size)]
        gradient = [sum(a * b for a, b in zip(columns[i], current)) for i in range(size)]
        while True:
            system = [[normal[i][j] * (1 + damping) + damping * 1e-9 if i == j else normal[i][j] for j in range(size)] + [-gradient[i]]
                      for i in range(size)]
            for column in range(size):
                pivot = max(range(column, size), key=lambda row: abs(system[row][column]))
                system[column], system[pivot] = system[pivot], system[column]
                if system[column][column] == 0:
                    raise MeasureError("the fit is singular")
                for row in range(size):
                    if row != column:
                        factor = system[row][column] / system[column][column]
                        system[row] = [a - factor * b for a, b in zip(system[row], system[column])]
            move = [system[i][size] / system[i][i] for i in range(size)]
            trial = [a + b for a, b in zip(point, move)]
            trial_residuals = residuals(trial)
            trial_cost = sum(value * value for value in trial_residuals)
            if trial_cost < cost:
                point, current, cost = trial, trial_residuals, trial_cost
                damping /= 3
                break
            damping *= 4
            if damping > 1e10:
                return point, cost
        if max(abs(value) for value in move) < 1e-7:
            break
    return point, cost


def loop_gain(parameters, frequency, load, pad):
    """The model's loop gain: first stage with its Miller zero and lead, output follower, pad and load."""
    tau, tau_zero, tau_lead, gm_out, c_bout = parameters
    s = 2j * math.pi * frequency
    load_admittance = s * load * pad
    first = 1 / (s * tau) + (tau_zero / tau) / (1 + s * tau_lead)
    return first * gm_out / (gm_out + s * c_bout + load_admittance)


def fit_loop(lanes):
    """Loop parameters that best meet the measured loop gain at both loads, in log amplitude and phase."""
    def residuals(logs):
        try:
            parameters = [math.exp(value) for value in logs]
        except OverflowError:
            return [1e3] * (4 * sum(len(points) for points, _ in lanes))
        values = []
        for points, load in lanes:
            for frequency, gain, pad in points:
                ratio = loop_gain(parameters, frequency, load, pad) / gain
                if ratio == 0 or not math.isfinite(abs(ratio)):
                    return [1e3] * (4 * sum(len(points) for points, _ in lanes))
                difference = cmath.log(ratio)
                values += [difference.real, difference.imag]
        return values

    start = [math.log(value) for value in (0.3e-6, 0.2e-6, 40e-9, 0.3e-3, 1e-12)]
    logs, cost = least_squares(residuals, start)
    points = sum(len(points) for points, _ in lanes)
    spread = math.sqrt(cost / (2 * points))
    if spread > 0.15:
        raise MeasureError(f"the loop fit leaves {spread:.3f} rms in log gain")
    return [math.exp(value) for value in logs], spread


def fit_bus(taus):
    """Transmission gate rates and edges that meet the bus time constants at every level."""
    def rate(parameters, volts):
        rate_n, edge_n, rate_p, edge_p, knee = parameters
        return (rate_n * knee * softplus((edge_n - volts) / knee)
                + rate_p * knee * softplus((volts - edge_p) / knee))

    def unpack(values):
        return [math.exp(values[0]), values[1], math.exp(values[2]), values[3], KNEE_FLOOR + math.exp(values[4])]

    def residuals(values):
        try:
            parameters = unpack(values)
            return [math.log(rate(parameters, volts) * tau) for volts, tau in taus]
        except (OverflowError, ValueError, ZeroDivisionError):
            return [1e3] * len(taus)

    start = [math.log(3e9), 0.45, math.log(1e8), 0.6, math.log(0.02)]
    values, cost = least_squares(residuals, start)
    spread = math.sqrt(cost / len(taus))
    if spread > 0.3:
        raise MeasureError(f"the bus fit leaves {spread:.3f} rms in log time constant")
    return unpack(values), spread


def fit_ratios(points):
    """Each tap's ratio at RATIO_LEVEL and one parabola about it, shared by both taps, from their
    errors against a third at each level."""
    for channel in (6, 7):
        levels = sorted(level for k, level, _ in points if k == channel)
        if len(set(levels)) < 3 or levels[-1] - levels[0] < 1.0:
            raise MeasureError(f"channel {channel}: levels {', '.join(f'{level:g}' for level in levels)} V do not span the range")
        if min(abs(level - RATIO_LEVEL) for level in levels) > 0.05:
            raise MeasureError(f"channel {channel}: no level near {RATIO_LEVEL} V")

    def residuals(values):
        error6, error7, slope, curve = values
        result = []
        for channel, level, error in points:
            offset = level - RATIO_LEVEL
            result.append((error6 if channel == 6 else error7) + slope * offset + curve * offset * offset - error * 1e6)
        return result

    values, cost = least_squares(residuals, [0.0, 0.0, 0.0, 0.0])
    spread = math.sqrt(cost / len(points)) * 1e-6
    if spread > RATIO_SPREAD:
        raise MeasureError(f"the ratio fit leaves {spread * 1e6:.0f} ppm rms")
    error6, error7, slope, curve = (value * 1e-6 for value in values)
    return (1 + error6) / 3, (1 + error7) / 3, slope / 3, curve / 3, spread


def parameters(arguments):
    blocks = read_figures(arguments.blocks, [f"tau_bus_{level}" for level in BUS_LEVELS] + ["offset", "rout"])
    names = [f"ratio{channel}_{kind}_{level}" for channel in (6, 7) for kind in ("pin", "ppm") for level in range(1, TAP_LEVELS + 1)]
    taps = read_figures(arguments.taps, ["tau_tap6", "tau_tap7", "rin_att6", "rin_att7"] + names)
    floor = read_figures(arguments.floor, ["floor_ua"])
    slew = read_figures(arguments.slew, ["slew_rise_v_per_us", "slew_fall_v_per_us", "source_ua", "sink_ua"])
    for name, value in list(blocks.items()) + list(taps.items()) + list(floor.items()) + list(slew.items()):
        if name != "offset" and "_ppm_" not in name and value <= 0:
            raise MeasureError(f"{name} = {value:g} is not positive; a measurement failed")
    if not 0 < taps["tau_tap7"] - taps["tau_tap6"] < taps["tau_tap6"]:
        raise MeasureError(f"tau_tap7 with both buses on the tap is {taps['tau_tap7'] * 1e6:.4g} us and tau_tap6 with "
                           f"one {taps['tau_tap6'] * 1e6:.4g} us, but a second bus lengthens it by less than the whole")
    if floor["floor_ua"] >= slew["source_ua"]:
        raise MeasureError(f"the floor engages at {floor['floor_ua']:g} uA, above the source current {slew['source_ua']:g} uA")

    # loop at each level over both loads
    fits = {}
    for level in LEVELS:
        lanes = [(read_loop(f"{arguments.loop}/loop_{level}_{load}.txt"), capacitance) for load, capacitance in LOADS.items()]
        fits[level], _ = fit_loop(lanes)
    # tau as a parabola through the three levels, about the middle one; the rest shared
    (v0, t0), (v1, t1), (v2, t2) = [(LEVELS[level], fits[level][0]) for level in ("bottom", "low", "high")]
    slope_below = (t1 - t0) / (v1 - v0)
    slope_above = (t2 - t1) / (v2 - v1)
    tau_curve = (slope_above - slope_below) / (v2 - v0)
    tau_slope = slope_below + tau_curve * (v1 - v0)
    shared = [math.exp(sum(math.log(fits[level][index]) for level in LEVELS) / len(LEVELS)) for index in range(1, 5)]

    bus, _ = fit_bus([(level / 1000, blocks[f"tau_bus_{level}"]) for level in BUS_LEVELS])
    ratio6, ratio7, ratio_slope, ratio_curve, _ = fit_ratios(
        [(channel, taps[f"ratio{channel}_pin_{level}"], taps[f"ratio{channel}_ppm_{level}"] * 1e-6)
         for channel in (6, 7) for level in range(1, TAP_LEVELS + 1)])

    values = {
        "offset": blocks["offset"], "ratio6": ratio6, "ratio7": ratio7,
        "ratio_slope": ratio_slope, "ratio_curve": ratio_curve, "ratio_level": RATIO_LEVEL,
        "slew_rise": slew["slew_rise_v_per_us"] * 1e6, "slew_fall": slew["slew_fall_v_per_us"] * 1e6,
        "tau": t1, "tau_slope": tau_slope, "tau_curve": tau_curve, "tau_level": v1,
        "tau_zero": shared[0], "tau_lead": shared[1], "gm_out": shared[2], "c_bout": shared[3],
        "i_source": slew["source_ua"] * 1e-6, "i_sink": slew["sink_ua"] * 1e-6,
        "i_floor": floor["floor_ua"] * 1e-6,
        "bus_rate_n": bus[0], "bus_edge_n": bus[1], "bus_rate_p": bus[2], "bus_edge_p": bus[3], "bus_knee": bus[4],
        "tau_tap": taps["tau_tap6"], "tau_tap_bus": taps["tau_tap7"] - taps["tau_tap6"], "rout": blocks["rout"],
        "rin_att": 0.5 * (taps["rin_att6"] + taps["rin_att7"]),
    }
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.8g}")


PARAMETERS = ("offset", "ratio6", "ratio7", "ratio_slope", "ratio_curve", "ratio_level",
              "slew_rise", "slew_fall", "tau", "tau_slope", "tau_curve", "tau_level",
              "tau_zero", "tau_lead", "gm_out", "c_bout", "i_source", "i_sink", "i_floor",
              "bus_rate_n", "bus_edge_n", "bus_rate_p", "bus_edge_p", "bus_knee", "tau_tap", "tau_tap_bus", "rout", "rin_att")
SIGNED = ("offset", "ratio_slope", "ratio_curve", "tau_slope", "tau_curve", "bus_edge_n", "bus_edge_p")

# printed figures: name, parameter, scale
FIGURES = (("offset_mv", "offset", 1e3), ("slew_rise_v_per_us", "slew_rise", 1e-6), ("slew_fall_v_per_us", "slew_fall", 1e-6),
           ("tau_us", "tau", 1e6), ("tau_slope_us_per_v", "tau_slope", 1e6), ("tau_curve_us_per_v2", "tau_curve", 1e6), ("tau_zero_us", "tau_zero", 1e6),
           ("tau_lead_ns", "tau_lead", 1e9), ("gm_out_us", "gm_out", 1e6), ("c_bout_pf", "c_bout", 1e12),
           ("i_source_ua", "i_source", 1e6), ("i_sink_ua", "i_sink", 1e6), ("i_floor_ua", "i_floor", 1e6),
           ("bus_edge_n_v", "bus_edge_n", 1), ("bus_edge_p_v", "bus_edge_p", 1), ("bus_knee_mv", "bus_knee", 1e3),
           ("tau_tap_us", "tau_tap", 1e6), ("tau_tap_bus_us", "tau_tap_bus", 1e6), ("rout_ohm", "rout", 1),
           ("rin_att_mohm", "rin_att", 1e-6))


def read_parameters(path):
    lines = read_lines(path)
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: expected 'NAME = VALUE' of a tap_path parameter")
        if words[0] in found:
            raise MeasureError(f"{path}:{number}: {words[0]} given twice")
        found[words[0]] = finite_number(words[2], f"{path}:{number}: {words[0]}")
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    for name in PARAMETERS:
        if name not in SIGNED and found[name] <= 0:
            raise MeasureError(f"{path}: {name} = {found[name]:g} is not positive")
    return found


def instance(arguments):
    found = read_parameters(arguments.parameters)
    print(" ".join(f"{name}={found[name]:.8g}" for name in PARAMETERS))


def figures(arguments):
    found = read_parameters(arguments.parameters)
    for name, parameter, scale in FIGURES:
        print(f"{name} = {found[parameter] * scale:.5g}")
    for channel in ("ratio6", "ratio7"):
        print(f"{channel}_error_pct = {100 * (3 * found[channel] - 1):.4f}")
    print(f"ratio_slope_ppm_per_v = {3e6 * found['ratio_slope']:.5g}")
    print(f"ratio_curve_ppm_per_v2 = {3e6 * found['ratio_curve']:.5g}")


def read_steps(path, label):
    """Steps that a deck printed as 'LABEL KEY... from_v A to_v B us T', in order."""
    lines = read_lines(path)
    steps = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) < 7 or words[-6].lower() != "from_v" or words[-4].lower() != "to_v" or words[-2] != "us":
            raise MeasureError(f"{path}:{number}: expected '{label} ... from_v A to_v B us T'")
        try:
            initial, final, time = float(words[-5]), float(words[-3]), float(words[-1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in (initial, final, time)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        steps.append((" ".join(words[1:-6]), initial, final, time))
    if not steps:
        raise MeasureError(f"{path}: no {label} line")
    return steps


def compare(arguments):
    """Settling time error of each step, the worst on each pad and the worst over both; each step
    is named PAD [LOAD] NUMBER."""
    model = read_steps(arguments.model, arguments.label)
    transistor = read_steps(arguments.transistor, arguments.label)
    if [step[0] for step in model] != [step[0] for step in transistor]:
        raise MeasureError(f"the model printed {len(model)} steps and the transistors {len(transistor)}, not the same")
    worst = {}
    for ours, theirs in zip(model, transistor):
        name = ours[0]
        words = name.split()
        if len(words) not in (2, 3) or words[0] not in PADS:
            raise MeasureError(f"step '{name}': expected PAD [LOAD] NUMBER, PAD one of {', '.join(PADS)}")
        if abs(theirs[2] - theirs[1]) < 0.1:
            raise MeasureError(f"step {name}: the transistors step {theirs[1]:.4f} to {theirs[2]:.4f} V only")
        if abs(ours[2] - theirs[2]) > 0.05 or abs(ours[1] - theirs[1]) > 0.05:
            raise MeasureError(f"step {name}: model goes {ours[1]:.4f} to {ours[2]:.4f} V, transistors {theirs[1]:.4f} to {theirs[2]:.4f} V")
        if ours[3] <= 0 or theirs[3] <= 0:
            raise MeasureError(f"step {name}: a settling time is not positive; a measurement failed")
        error = 100 * (ours[3] - theirs[3]) / theirs[3]
        print(f"{arguments.label} {name} from_v {theirs[1]:.4f} to_v {theirs[2]:.4f} "
              f"model_us {ours[3]:.4f} transistor_us {theirs[3]:.4f} error_pct {error:.3f}")
        pad = words[0]
        if pad not in worst or abs(error) > abs(worst[pad][0]):
            worst[pad] = (error, ours[3], theirs[3], words)
    missing = [pad for pad in PADS if pad not in worst]
    if missing:
        raise MeasureError(f"no step on {', '.join(missing)}")
    prefix = arguments.prefix
    for pad in PADS:
        print(f"{prefix}_{pad}_error_pct = {abs(worst[pad][0]):.4f}")
    error, model_us, transistor_us, words = max(worst.values(), key=lambda step: abs(step[0]))
    print(f"{prefix}_error_pct = {abs(error):.4f}")
    print(f"{prefix}_model_us = {model_us:.4f}")
    print(f"{prefix}_transistor_us = {transistor_us:.4f}")
    if len(words) == 3:
        print(f"{prefix}_worst_load_pf = {words[1]}")
    print(f"{prefix}_worst_step = {words[-1]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    blocks = commands.add_parser("params", help="tap_path parameters from the block runs")
    blocks.add_argument("blocks", help="log of the bus and pad run")
    blocks.add_argument("taps", help="log of the attenuator run")
    blocks.add_argument("floor", help="log of the output floor run")
    blocks.add_argument("loop", help="folder of the open-loop wrdata files")
    blocks.add_argument("slew", help="log of the slew bench")
    steps = commands.add_parser("compare", help="model against transistors on settling time")
    steps.add_argument("model")
    steps.add_argument("transistor")
    steps.add_argument("--label", required=True, help="first word of each printed step")
    steps.add_argument("--prefix", required=True, help="name of the printed figures")
    for name, text in (("instance", "the parameters as one instance line"), ("figures", "the parameters as figures with units")):
        command = commands.add_parser(name, help=text)
        command.add_argument("parameters")
    arguments = parser.parse_args()
    try:
        {"params": parameters, "compare": compare, "instance": instance, "figures": figures}[arguments.command](arguments)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
