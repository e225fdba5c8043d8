#!/usr/bin/env python3
import sys

CHANNELS = 8
DIRECT_CHANNELS = 6
FIRST_READING_S = 44.9e-6
READING_STEP_S = 20e-6
SEL_STEP_V = 0.1
TOLERANCE_MV = 15.0
NODES = [f"v(s_ch{k})" for k in range(DIRECT_CHANNELS)] + ["v(s_hv0)", "v(s_hv1)"]


def fail(message):
    print(f"readings: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        fail(f"{path}: no waveform")
    names = lines[0]
    wanted = ["v(aout)", "v(sel)"] + NODES
    for name in wanted:
        if names.count(name) != 1:
            fail(f"{path}: expected one column {name}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            fail(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            fail(f"{path}:{number}: a value is not a number")
        for name, value in zip(names, row):
            columns[name].append(value)
    times = columns[names[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        fail(f"{path}: time runs backwards")
    return times, columns


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        fail(f"the waveform ends before the reading at {at * 1e6:.1f} us")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (at - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def main():
    if len(sys.argv) != 2:
        fail("usage: readings.py WAVE_FILE")
    times, columns = load(sys.argv[1])

    print("production_table channel sel_V node_V expected_V pad_V error_mV")
    passed = 0
    worst = None
    for channel in range(CHANNELS):
        at = FIRST_READING_S + READING_STEP_S * channel
        select = value_at(times, columns["v(sel)"], at)
        node = value_at(times, columns[NODES[channel]], at)
        pad = value_at(times, columns["v(aout)"], at)
        expected = node if channel < DIRECT_CHANNELS else node / 3
        error_mv = (pad - expected) * 1e3

        # a reading taken on the wrong channel never counts
        selected = abs(select - (channel + 1) * SEL_STEP_V) < SEL_STEP_V / 4
        if selected and abs(error_mv) <= TOLERANCE_MV:
            passed += 1
        if worst is None or abs(error_mv) > abs(worst):
            worst = error_mv
        print(f"production_table {channel} {select:.3f} {node:.4f} {expected:.4f} {pad:.4f} {error_mv:.2f}")

    print(f"channels_ok = {passed}")
    print(f"worst_error_mv = {worst:.3f}")


main()
