#!/usr/bin/env python3
import math
import re
import sys

REQUIRED = ("offset", "ratio6", "ratio7", "slew_rise", "slew_fall", "tau", "rout", "rin_att")
POSITIVE = ("ratio6", "ratio7", "slew_rise", "slew_fall", "tau", "rout", "rin_att")
LINE = re.compile(r"^\s*([a-z][a-z_0-9]*)\s*=\s*(\S+)\s*$")


def fail(message):
    print(f"path_card: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            fail(f"{path}:{number}: expected 'name = value'")
        name, text = match.groups()
        if name in values:
            fail(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            fail(f"{path}:{number}: {name} has no numeric value")
        if not math.isfinite(value) or (name in POSITIVE and value <= 0):
            fail(f"{path}:{number}: {name} = {text} is out of range")
        values[name] = value
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        fail(f"{path}: no value for {', '.join(missing)}")
    return values


def main():
    if len(sys.argv) != 3:
        fail("usage: path_card.py PARAMETER_FILE MODEL_NAME")
    values = read(sys.argv[1])

    # a name that the compiled model lacks is left for ngspice's warning, which the bench treats as a failure
    print(f".model {sys.argv[2]} tap_path")
    for name, value in values.items():
        print(f"+ {name}={value:.9e}")


main()
