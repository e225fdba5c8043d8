#!/usr/bin/env python3
"""Settling times and tap_path parameters from ngspice wrdata files."""

import argparse
import math
import sys

# settle.sp's windows about each csn rise
FINAL_AFTER = 29e-6
INITIAL_BEFORE = 0.9e-6
BAND = 1e-3

# the block runs' waveforms, as blocks.inc names them
BLOCK_COLUMNS = {"input": "v(ch0)", "bout": "v(xs.bout)", "load_bout": "v(xl.bout)",
                 "load_aout": "v(load_aout)", "hv0": "v(hv0)", "hv0_source": "v(hv0_source)",
                 "hv1": "v(hv1)", "hv1_source": "v(hv1_source)", "att0": "v(xs.att0)", "att1": "v(xs.att1)"}

# blocks.inc opens every select 0.5 us after the one before closes
BREAK = 0.5e-6

# levels are read this long before the next event
AHEAD = 0.1e-6

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns by name from a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    times = [row[columns["time"]] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: [row[index] for row in rows] for name, index in columns.items()}


def spice_number(text):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")


class Wave:
    def __init__(self, times, values, label):
        self.times = times
        self.values = values
        self.label = label

    def at(self, time):
        times, values = self.times, self.values
        if time < times[0] or time > times[-1]:
            raise MeasureError(f"{self.label}: {time * 1e6:g} us lies outside the run")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        span = times[high] - times[low]
        if span <= 0:
            return values[high]
        share = (time - times[low]) / span
        return values[low] + share * (values[high] - values[low])

    def rises(self, level):
        found = []
        for index in range(1, len(self.times)):
            before, after = self.values[index - 1], self.values[index]
            if before < level <= after:
                share = (level - before) / (after - before)
                found.append(self.times[index - 1] + share * (self.times[index] - self.times[index - 1]))
        return found

    def last_exit(self, start, end, centre, half_width):
        """The last time in (start, end] at which the wave is outside centre +- half_width, or start."""
        if end > self.times[-1]:
            raise MeasureError(f"{self.label}: window ends at {end * 1e6:g} us, after the run")
        last = start
        for index in range(1, len(self.times)):
            time = self.times[index]
            if time <= start:
                continue
            if time > end:
                break
            if abs(self.values[index] - centre) > half_width:
                last = time
                following = index + 1
                if following < len(self.times):
                    # interpolate the re-entry into the band
                    value, next_value = self.values[index], self.values[following]
                    edge = centre + math.copysign(half_width, value - centre)
                    if abs(next_value - centre) <= half_width and next_value != value:
                        share = (edge - value) / (next_value - value)
                        last = time + share * (self.times[following] - time)
        return min(last, end)


    def peak_slope(self, start, end, sign):
        """Largest slope in the given direction over 100 ns, in V/s."""
        window = 100e-9
        best = 0.0
        time = start
        while time + window <= end:
            best = max(best, sign * (self.at(time + window) - self.at(time)) / window)
            time += window / 10
        if best <= 0:
            raise MeasureError(f"{self.label}: no edge between {start * 1e6:g} and {end * 1e6:g} us")
        return best


def load(path, name):
    columns = read_wrdata(path, [name])
    return Wave(columns["time"], columns[name], f"{path} {name}")


def steps(aout_path, csn_path, skip):
    """Settling of aout after each csn rise but the first skip ones, as in settle.sp."""
    aout = load(aout_path, "v(aout)")
    csn = load(csn_path, "v(csn)")
    high = max(csn.values)
    if high < 0.5:
        raise MeasureError(f"{csn_path}: csn never rises")
    edges = csn.rises(high / 2)[skip:]
    if not edges:
        raise MeasureError(f"{csn_path}: no csn rise after the first {skip}")
    found = []
    for edge in edges:
        end = edge + FINAL_AFTER
        final = aout.at(end)
        initial = aout.at(edge - INITIAL_BEFORE)
        if abs(final - initial) < 0.1:
            raise MeasureError(f"{aout_path}: no step after csn rises at {edge * 1e6:g} us")
        exit_time = aout.last_exit(edge, end, final, BAND * abs(final - initial))
        found.append((initial, final, (exit_time - edge) * 1e6))
    return found


def settling(arguments):
    model = steps(arguments.model_aout, arguments.model_csn, arguments.skip)
    transistor = steps(arguments.transistor_aout, arguments.transistor_csn, arguments.skip)
    if len(model) != len(transistor):
        raise MeasureError(f"{len(model)} model steps against {len(transistor)} transistor steps")
    worst = None
    for number, (ours, theirs) in enumerate(zip(model, transistor), start=1):
        if abs(ours[1] - theirs[1]) > 0.05 or abs(ours[0] - theirs[0]) > 0.05:
            raise MeasureError(f"step {number}: model goes {ours[0]:.4f} to {ours[1]:.4f} V, transistors {theirs[0]:.4f} to {theirs[1]:.4f} V")
        if theirs[2] <= 0:
            raise MeasureError(f"step {number}: transistor settling time is zero")
        error = 100 * (ours[2] - theirs[2]) / theirs[2]
        print(f"settle_step {number} from_v {theirs[0]:.4f} to_v {theirs[1]:.4f} "
              f"model_us {ours[2]:.4f} transistor_us {theirs[2]:.4f} error_pct {error:.3f}")
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, ours[2], theirs[2], number)
    print(f"settle_error_pct = {abs(worst[0]):.4f}")
    print(f"settle_model_us = {worst[1]:.4f}")
    print(f"settle_transistor_us = {worst[2]:.4f}")
    print(f"settle_worst_step = {worst[3]}")


class Pole:
    """The model's slew-limited pole, dV/dt = S tanh(error / (S tau)), with tau linear in the level."""

    def __init__(self, low, high, tau_low, tau_high):
        self.low, self.high, self.tau_low, self.tau_high = low, high, tau_low, tau_high
        self.tau = 0.5 * (tau_low + tau_high)
        self.slope = (tau_high - tau_low) / (high - low)
        self.level = 0.5 * (low + high)

    def at(self, volts):
        return max(self.tau + self.slope * (volts - self.level), 0.1 * self.tau)

    def time_to_band(self, slew, initial, final, band):
        """Time from initial until the error first falls to band, by the midpoint rule."""
        step = min(self.tau_low, self.tau_high) / 100
        volts, time = initial, 0.0

        def rate(level):
            error = final - level
            return slew * math.tanh(error / (slew * self.at(level)))

        while True:
            middle = volts + 0.5 * step * rate(volts)
            following = volts + step * rate(middle)
            if abs(final - following) <= band:
                share = (abs(final - volts) - band) / (abs(final - volts) - abs(final - following))
                return time + share * step
            volts, time = following, time + step
            if time > 1e-3:
                raise MeasureError("the model never reaches the band")

    def slew_for(self, initial, final, target):
        """The slew at which the model takes target seconds into the 10 % band, or None if no slew is fast enough."""
        band = 0.1 * abs(final - initial)
        if target <= self.time_to_band(1e12, initial, final, band):
            return None
        return solve(lambda slew: self.time_to_band(slew, initial, final, band) - target, 1e4, 1e12)


def solve(function, low, high):
    """The root of a function that falls from positive to negative between low and high, on a log scale."""
    if function(low) <= 0 or function(high) >= 0:
        raise MeasureError(f"no fit between {low:g} and {high:g}")
    while high / low > 1 + 1e-6:
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_pole(bout, plan):
    """Slews and end-of-range poles at which the model meets the buffer's 10 % and 0.1 % times either way.

    Where the buffer enters the 10 % band sooner than a single pole can, the slew is its
    peak slope and only the 0.1 % time is met.
    """
    steps = []
    for start, end, label in ((plan.t_rise, plan.t_fall - AHEAD, "rising step"),
                              (plan.t_fall, plan.t_tap6 - BREAK - AHEAD, "falling step")):
        tau, final, coarse = tail_constant(bout, start, end, label)
        initial = bout.at(start)
        fine = bout.last_exit(start, end, final, 1e-3 * abs(final - initial)) - start
        sign = 1 if final > initial else -1
        steps.append({"initial": initial, "final": final, "coarse": coarse, "fine": fine, "tau": tau,
                      "peak": bout.peak_slope(start, end, sign), "label": label})
    rise, fall = steps
    low, high = fall["final"], rise["final"]
    if high - low < 0.5:
        raise MeasureError(f"the buffer steps from {low:.4f} to {high:.4f} V only")
    for _ in range(50):
        pole = Pole(low, high, fall["tau"], rise["tau"])
        for step in steps:
            step["slew"] = pole.slew_for(step["initial"], step["final"], step["coarse"]) or step["peak"]
        previous = (rise["tau"], fall["tau"])
        rise["tau"] = solve(lambda tau: rise["fine"] - settle_time(Pole(low, high, fall["tau"], tau), rise),
                            0.05 * rise["tau"], 20 * rise["tau"])
        fall["tau"] = solve(lambda tau: fall["fine"] - settle_time(Pole(low, high, tau, rise["tau"]), fall),
                            0.05 * fall["tau"], 20 * fall["tau"])
        if abs(rise["tau"] / previous[0] - 1) < 1e-5 and abs(fall["tau"] / previous[1] - 1) < 1e-5:
            return Pole(low, high, fall["tau"], rise["tau"]), rise["slew"], fall["slew"]
    raise MeasureError("the slews and poles do not converge")


def settle_time(pole, step):
    """The model's time from the start of the step into its 0.1 % band."""
    return pole.time_to_band(step["slew"], step["initial"], step["final"], 1e-3 * abs(step["final"] - step["initial"]))


def tail_constant(wave, start, end, label):
    """Time constant of the approach to the final value, from the last exits of the 10 % and 0.1 % bands."""
    initial = wave.at(start)
    final = wave.at(end)
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasureError(f"{label}: step of {step * 1e3:.3f} mV is too small to time")
    coarse = wave.last_exit(start, end, final, 0.1 * abs(step))
    fine = wave.last_exit(start, end, final, 1e-3 * abs(step))
    if fine <= coarse or fine >= end:
        raise MeasureError(f"{label}: does not settle between {start * 1e6:g} and {end * 1e6:g} us")
    return (fine - coarse) / math.log(100), final, coarse - start


def parameters(arguments):
    columns = read_wrdata(arguments.blocks, list(BLOCK_COLUMNS.values()))
    waves = {role: Wave(columns["time"], columns[name], f"{arguments.blocks} {name}") for role, name in BLOCK_COLUMNS.items()}
    plan = arguments
    bout = waves["bout"]

    # slews and the closed-loop pole near either end of the direct range
    pole, slew_rise, slew_fall = fit_pole(bout, plan)
    tau, tau_slope, tau_level = pole.tau, pole.slope, pole.level

    # offset at both ends, each read at the end of its step
    ahead = plan.t_fall - AHEAD
    behind = plan.t_tap6 - BREAK - AHEAD
    offset = 0.5 * (bout.at(ahead) - waves["input"].at(ahead) + bout.at(behind) - waves["input"].at(behind))

    # pad series resistance under the DC load
    load_aout = waves["load_aout"].at(ahead)
    load_bout = waves["load_bout"].at(ahead)
    if load_aout <= 0.05:
        raise MeasureError(f"{arguments.blocks}: loaded pad output at {load_aout:.4f} V")
    rout = (load_bout - load_aout) * plan.r_load / load_aout
    if rout <= 0:
        raise MeasureError(f"{arguments.blocks}: pad resistance {rout:g} Ohm is not positive")

    # attenuators from park, each at the end of its own window
    tau_tap6, tap6, _ = tail_constant(waves["att0"], plan.t_tap6, plan.t_tap7 - BREAK - AHEAD, "channel 6 tap")
    tau_tap7, tap7, _ = tail_constant(waves["att1"], plan.t_tap7, plan.t_end, "channel 7 tap")
    ratios = []
    for tap_level, channel, end in ((tap6, "hv0", plan.t_tap7 - BREAK - AHEAD), (tap7, "hv1", plan.t_end)):
        pin = waves[channel].at(end)
        source = waves[f"{channel}_source"].at(end)
        if pin <= 0.1 or source - pin <= 0:
            raise MeasureError(f"{arguments.blocks}: {channel} at {pin:.4f} V from {source:.4f} V draws no current")
        ratios.append(tap_level / pin)
        ratios.append(pin * plan.r_source / (source - pin))
    ratio6, rin6, ratio7, rin7 = ratios

    values = {"offset": offset, "ratio6": ratio6, "ratio7": ratio7, "slew_rise": slew_rise, "slew_fall": slew_fall,
              "tau": tau, "tau_slope": tau_slope, "tau_level": tau_level, "tau_tap": 0.5 * (tau_tap6 + tau_tap7),
              "rout": rout, "rin_att": 0.5 * (rin6 + rin7)}
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")


PARAMETERS = ("offset", "ratio6", "ratio7", "slew_rise", "slew_fall", "tau", "tau_slope", "tau_level", "tau_tap", "rout", "rin_att")
SIGNED = ("offset", "tau_slope")

# printed figures: name, parameter, scale
FIGURES = (("offset_mv", "offset", 1e3), ("slew_rise_v_per_us", "slew_rise", 1e-6), ("slew_fall_v_per_us", "slew_fall", 1e-6),
           ("tau_us", "tau", 1e6), ("tau_slope_us_per_v", "tau_slope", 1e6),
           ("tau_level_v", "tau_level", 1), ("tau_tap_us", "tau_tap", 1e6), ("rout_ohm", "rout", 1), ("rin_att_mohm", "rin_att", 1e-6))


def read_parameters(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: expected 'NAME = VALUE' of a tap_path parameter")
        if words[0] in found:
            raise MeasureError(f"{path}:{number}: {words[0]} given twice")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{words[2]}' is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[0]} is not finite")
        found[words[0]] = value
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    for name in PARAMETERS:
        if name not in SIGNED and found[name] <= 0:
            raise MeasureError(f"{path}: {name} = {found[name]:g} is not positive")
    return found


def instance(arguments):
    found = read_parameters(arguments.parameters)
    print(" ".join(f"{name}={found[name]:.6g}" for name in PARAMETERS))


def figures(arguments):
    found = read_parameters(arguments.parameters)
    for name, parameter, scale in FIGURES:
        print(f"{name} = {found[parameter] * scale:.5g}")
    for channel in ("ratio6", "ratio7"):
        print(f"{channel}_error_pct = {100 * (3 * found[channel] - 1):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    compare = commands.add_parser("settling", help="model against transistors on settling time")
    compare.add_argument("model_aout")
    compare.add_argument("model_csn")
    compare.add_argument("transistor_aout")
    compare.add_argument("transistor_csn")
    compare.add_argument("--skip", type=int, default=1, help="csn rises that start no step (the wake)")
    blocks = commands.add_parser("params", help="tap_path parameters from the block runs")
    blocks.add_argument("blocks")
    for name in ("t_rise", "t_fall", "t_tap6", "t_tap7", "t_end"):
        blocks.add_argument(f"--{name}", type=spice_number, required=True)
    blocks.add_argument("--r_load", type=spice_number, required=True, help="DC load on the second pad")
    blocks.add_argument("--r_source", type=spice_number, required=True, help="source resistance of the hv channels")
    for name, text in (("instance", "the parameters as one instance line"), ("figures", "the parameters as figures with units")):
        command = commands.add_parser(name, help=text)
        command.add_argument("parameters")
    arguments = parser.parse_args()
    try:
        {"settling": settling, "params": parameters, "instance": instance, "figures": figures}[arguments.command](arguments)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
