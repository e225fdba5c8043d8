#!/usr/bin/env python3
import os
import sys

CHANNELS = 8
DIRECT_CHANNELS = 6
DIRECT_RANGE_V = (0.1, 1.32)
TOLERANCE_MV = 15.0
RANGE_SLACK_V = 1e-3
LEAST_POINTS = 5


def fail(message):
    print(f"linearity: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, span):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if not lines or len(lines[0]) != 3 or lines[0][2] != "v(aout)":
        fail(f"{path}: expected columns sweep, node and v(aout)")
    points = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 3:
            fail(f"{path}:{number}: expected three values")
        try:
            points.append((float(words[1]), float(words[2])))
        except ValueError:
            fail(f"{path}:{number}: a value is not a number")
    if len(points) < LEAST_POINTS:
        fail(f"{path}: only {len(points)} points")
    low, high = min(node for node, _ in points), max(node for node, _ in points)
    if low > span[0] + RANGE_SLACK_V or high < span[1] - RANGE_SLACK_V:
        fail(f"{path}: the sweep covers {low:.3f} to {high:.3f} V, not {span[0]:.3f} to {span[1]:.3f} V")
    return points


def main():
    if len(sys.argv) != 3:
        fail("usage: linearity.py VDDH DIRECTORY")
    try:
        vddh = float(sys.argv[1])
    except ValueError:
        fail(f"VDDH {sys.argv[1]} is not a number")
    directory = sys.argv[2]

    records = []
    passed = 0
    for channel in range(CHANNELS):
        direct = channel < DIRECT_CHANNELS
        span = DIRECT_RANGE_V if direct else (0.0, vddh)
        points = load(os.path.join(directory, f"linearity_ch{channel}.txt"), span)
        errors = [(node, (pad - (node if direct else node / 3)) * 1e3) for node, pad in points]
        worst = max(errors, key=lambda point: abs(point[1]))
        if abs(worst[1]) <= TOLERANCE_MV:
            passed += 1
        records.append(errors)
        print(f"max_error_mv_ch{channel} = {worst[1]:.3f}")
        print(f"max_error_at_v_ch{channel} = {worst[0]:.4f}")
    print(f"linearity_ok = {passed}")

    with open(os.path.join(directory, "linearity_error.txt"), "w") as output:
        for channel, errors in enumerate(records):
            output.write(f"# channel {channel}: node_V error_mV\n")
            output.writelines(f"{node:.5f} {error:.4f}\n" for node, error in errors)
            output.write("\n\n")


main()
