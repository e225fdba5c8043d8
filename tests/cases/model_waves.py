#!/usr/bin/env python3
"""Writes wrdata files with known answers for tests/model_tests.sh into a folder."""

import math
import sys

STEP = 10e-9


def grid(end):
    return [index * STEP for index in range(int(round(end / STEP)) + 1)]


def write(path, names, times, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for index, time in enumerate(times):
            handle.write(" ".join(f"{value:.10e}" for value in [time, *(column[index] for column in columns)]) + "\n")


def settle_wave(time, edges, steps):
    """aout from 0.1 V, each step an exponential of its own time constant from its csn rise."""
    level = 0.1
    for edge, (target, tau) in zip(edges, steps):
        if time < edge:
            break
        level = target + (level - target) * math.exp(-(time - edge) / tau)
    return level


def csn_wave(time, rises):
    """csn at 1.2 V, low for 0.85 us before each rise, with 20 ns edges centred on the rise."""
    for rise in rises:
        fall = rise - 0.85e-6
        if fall - 10e-9 <= time < fall + 10e-9:
            return 1.2 * (0.5 - (time - fall) / 20e-9)
        if fall + 10e-9 <= time < rise - 10e-9:
            return 0.0
        if rise - 10e-9 <= time < rise + 10e-9:
            return 1.2 * (0.5 + (time - rise) / 20e-9)
    return 1.2


def settle_case(folder, name, first, second):
    """The wake at 2 us, then a rise to 1.1 V at 5 us and a fall to 0.1 V at 40 us."""
    rises = [2e-6, 5e-6, 40e-6]
    times = grid(70e-6)
    steps = [(1.1, first), (0.1, second)]
    aout = [settle_wave(time, rises[1:], steps) for time in times]
    write(f"{folder}/{name}.txt", ["v(aout)"], times, [aout])
    write(f"{folder}/{name}_csn.txt", ["v(csn)"], times, [[csn_wave(time, rises) for time in times]])


def slewed(time, start, initial, final, slew, tau):
    """The model's own step, error = S tau asinh(sinh(step / (S tau)) exp(-t / tau)) for a fixed tau."""
    if time < start:
        return initial
    corner = slew * tau
    error = corner * math.asinh(math.sinh(abs(final - initial) / corner) * math.exp(-(time - start) / tau))
    return final - math.copysign(error, final - initial)


def sudden(time, start, initial, final, tau):
    """A step faster than any single pole: 0.2 us into the 10 % band, then a tail of tau."""
    if time < start:
        return initial
    elapsed = time - start
    knee = 0.2e-6 * math.log(10)
    if elapsed < knee:
        error = math.exp(-elapsed / 0.2e-6)
    else:
        error = 0.1 * math.exp(-(elapsed - knee) / tau)
    return final - (final - initial) * error


def blocks_case(folder, name, rise_tau, fall_tau, fast=False):
    """Block waveforms on blocks.inc's time plan: 10, 20, 30, 44 and 58 us."""
    times = grid(58e-6)
    offset = 2e-3
    columns = {name: [] for name in ("v(ch0)", "v(xs.bout)", "v(aout)", "v(xl.bout)", "v(load_aout)", "v(hv0)",
                                     "v(hv0_source)", "v(hv1)", "v(hv1_source)", "v(xs.att0)", "v(xs.att1)")}
    for time in times:
        channel = 0.1 if time < 10e-6 or time >= 20e-6 else 1.1
        if time < 20e-6 and fast:
            bout = sudden(time, 10e-6, 0.1, 1.1, rise_tau) + offset
        elif time < 20e-6:
            bout = slewed(time, 10e-6, 0.1, 1.1, 0.5e6, rise_tau) + offset
        else:
            bout = slewed(time, 20e-6, 1.1, 0.1, 0.8e6, fall_tau) + offset
        tap6 = 1.1 * (1 - math.exp(-(time - 30e-6) / 1.0e-6)) if 30e-6 <= time < 43.5e-6 else 0.0
        tap7 = 1.122 * (1 - math.exp(-(time - 44e-6) / 1.2e-6)) if time >= 44e-6 else 0.0
        load_bout = 0.6 + offset
        for key, value in (("v(ch0)", channel), ("v(xs.bout)", bout), ("v(aout)", bout), ("v(xl.bout)", load_bout),
                           ("v(load_aout)", load_bout * 60e3 / 61.1e3), ("v(hv0)", 3.2925), ("v(hv0_source)", 3.3),
                           ("v(hv1)", 3.2925), ("v(hv1_source)", 3.3), ("v(xs.att0)", tap6), ("v(xs.att1)", tap7)):
            columns[key].append(value)
    write(f"{folder}/{name}.txt", list(columns), times, list(columns.values()))


def main():
    folder = sys.argv[1]
    settle_case(folder, "settle_a", 1.0e-6, 0.5e-6)
    settle_case(folder, "settle_b", 1.25e-6, 0.5e-6)
    settle_case(folder, "settle_c", 1.0e-6, 0.4e-6)
    blocks_case(folder, "blocks", 0.4e-6, 0.4e-6)
    blocks_case(folder, "blocks_poles", 0.4e-6, 0.25e-6)
    blocks_case(folder, "blocks_fast", 0.4e-6, 0.4e-6, fast=True)


if __name__ == "__main__":
    main()
