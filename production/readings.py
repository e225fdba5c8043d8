#!/usr/bin/env python3
import sys

DIRECT_CHANNELS = 6
FIRST_WAIT_S = 40e-6
READING_STEP_S = 20e-6
READING_LEAD_S = 0.1e-6
SEL_STEP_V = 0.1
TOLERANCE_MV = 15.0
PADS = ("aout", "aoutb")
SELECTS = ("v(sel_a)", "v(sel_b)")
NODES = [f"v(s_ch{k})" for k in range(DIRECT_CHANNELS)] + ["v(s_hv0)", "v(s_hv1)"]


def fail(message):
    print(f"readings: {message}", file=sys.stderr)
    sys.exit(1)


def read_frames(path):
    """(start in s, code on path A or None, code on path B or None) of each frame."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    frames = []
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words or words[0] == "reset":
            continue
        bits = "".join(words[1:])
        try:
            start = float(words[0]) * 1e-6
        except ValueError:
            fail(f"{path}:{number}: expected 'START_US BITS'")
        if len(bits) != 8 or set(bits) - {"0", "1"}:
            fail(f"{path}:{number}: expected a frame of eight bits")
        code_a = int(bits[1:4], 2) if bits[0] == "1" else None
        code_b = int(bits[5:8], 2) if bits[4] == "1" else None
        frames.append((start, code_a, code_b))
    if not frames:
        fail(f"{path}: no frame")
    return frames


def reading_times(frames):
    """Each frame is read just before the next one starts, the last one a reading step after it."""
    times = [later[0] - READING_LEAD_S for later in frames[1:]]
    times.append(frames[-1][0] + READING_STEP_S - READING_LEAD_S)
    if times[0] + READING_LEAD_S - frames[0][0] < FIRST_WAIT_S * (1 - 1e-9):
        fail(f"the first reading comes less than {FIRST_WAIT_S * 1e6:g} us after power-up")
    return times


def load(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        fail(f"{path}: no waveform")
    names = lines[0]
    wanted = [f"v({pad})" for pad in PADS] + list(SELECTS) + NODES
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
    if len(sys.argv) != 3:
        fail("usage: readings.py FRAMES_FILE WAVE_FILE")
    frames = read_frames(sys.argv[1])
    times, columns = load(sys.argv[2])

    single = []
    zeros = []
    pairs = []
    for (_, code_a, code_b), at in zip(frames, reading_times(frames)):
        if code_a is None and code_b is None:
            continue
        codes = (code_a, code_b)
        selects = [value_at(times, columns[name], at) for name in SELECTS]
        pads = [value_at(times, columns[f"v({pad})"], at) for pad in PADS]
        nodes = [None if code is None else value_at(times, columns[NODES[code]], at) for code in codes]
        expected = [None if code is None else node / (1 if code < DIRECT_CHANNELS else 3) for code, node in zip(codes, nodes)]

        # a reading taken with either path on the wrong channel never counts
        on_channel = all(abs(select - (0 if code is None else (code + 1) * SEL_STEP_V)) < SEL_STEP_V / 4
                         for select, code in zip(selects, codes))
        if code_a is None or code_b is None:
            path = 0 if code_b is None else 1
            single.append((path, codes[path], selects[path], nodes[path], expected[path], pads[path], on_channel))
        elif code_a == code_b:
            zero_mv = (pads[0] - pads[1]) * 1e3
            zeros.append((code_a, pads, zero_mv, on_channel and abs(zero_mv) <= TOLERANCE_MV))
        elif not zeros:
            fail(f"the pair of channels {code_a} and {code_b} at {at * 1e6:.1f} us comes before any zero reading")
        else:
            pairs.append((code_a, code_b, expected, pads, zeros[-1], on_channel))

    print("production_table pad channel sel_V node_V expected_V pad_V error_mV")
    worst = None
    for path, pad in enumerate(PADS):
        passed = 0
        for reading_path, channel, select, node, expected, level, on_channel in single:
            if reading_path != path:
                continue
            error_mv = (level - expected) * 1e3
            if on_channel and abs(error_mv) <= TOLERANCE_MV:
                passed += 1
            if worst is None or abs(error_mv) > abs(worst):
                worst = error_mv
            print(f"production_table {pad} {channel} {select:.3f} {node:.4f} {expected:.4f} {level:.4f} {error_mv:.2f}")
        print(f"channels_ok_{pad} = {passed}")
    if worst is None:
        fail("no single-ended reading")
    print(f"worst_error_mv = {worst:.3f}")

    if not zeros:
        fail("no zero reading")
    print("zero_table channel aout_V aoutb_V zero_mV")
    for channel, pads, zero_mv, _ in zeros:
        print(f"zero_table {channel} {pads[0]:.4f} {pads[1]:.4f} {zero_mv:.2f}")
    print(f"zero_ok = {sum(ok for *_, ok in zeros)}")
    print(f"zero_mv = {zeros[-1][2]:.3f}")

    if not pairs:
        fail("no pair of channels")
    print("differential_table channel_a channel_b expected_mV difference_mV zero_mV error_mV")
    passed = 0
    worst = None
    for code_a, code_b, expected, pads, (_, _, zero_mv, zero_ok), on_channel in pairs:
        expected_mv = (expected[0] - expected[1]) * 1e3
        difference_mv = (pads[0] - pads[1]) * 1e3
        error_mv = difference_mv - zero_mv - expected_mv
        if on_channel and zero_ok and abs(error_mv) <= TOLERANCE_MV:
            passed += 1
        if worst is None or abs(error_mv) > abs(worst):
            worst = error_mv
        print(f"differential_table {code_a} {code_b} {expected_mv:.2f} {difference_mv:.2f} {zero_mv:.2f} {error_mv:.2f}")
    print(f"pairs_ok = {passed}")
    print(f"worst_differential_error_mv = {worst:.3f}")


main()
