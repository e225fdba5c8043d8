#!/usr/bin/env python3
import glob
import math
import os
import re
import statistics
import sys


def fail(message):
    print(f"samples: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 6:
        fail("usage: samples.py RUN_FOLDER BENCH FIGURE SAMPLES OUTPUT")
    folder, bench, figure, wanted, output = sys.argv[1:]
    if not wanted.isdigit() or int(wanted) < 2:
        fail(f"the sample count {wanted} is not a whole number above 1")
    wanted = int(wanted)

    logs = glob.glob(os.path.join(folder, "spec", bench, "*_sample_*", "run.log"))
    if len(logs) != wanted:
        fail(f"{len(logs)} sample logs of bench {bench} in {folder}, not {wanted}")
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    values = []
    for log in sorted(logs):
        with open(log) as handle:
            found = [match[1] for match in map(pattern.match, handle) if match]
        if len(found) != 1:
            fail(f"{log}: {len(found)} lines '{figure} = number'")
        try:
            value = float(found[0])
        except ValueError:
            fail(f"{log}: {figure} = {found[0]} is not a number")
        if not math.isfinite(value):
            fail(f"{log}: {figure} = {found[0]} is not finite")
        values.append(value)

    with open(output, "w") as handle:
        handle.writelines(f"{value:.9g}\n" for value in values)
    print(f"samples = {len(values)}")
    print(f"mean = {statistics.fmean(values):.6g}")
    print(f"sigma = {statistics.stdev(values):.6g}")
    print(f"min = {min(values):.6g}")
    print(f"max = {max(values):.6g}")


main()
