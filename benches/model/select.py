#!/usr/bin/env python3
"""Both paths' selects and enables, for the model and for the transistor path, from the tester
vectors that scripts/frames.tcl writes."""

import re
import sys

EDGE = 2e-9

# tap_ctrl's make waits for its csn delay chain, 1.3 to 2.2 ns over the corners
MAKE_DELAY = 2e-9

LEVEL = re.compile(r"^(0|\{vdd\})$")
NUMBER = re.compile(r"^([0-9.]+)n$")


class VectorError(Exception):
    pass


def read_vectors(path):
    """Each tester pin's edges as (time, new level), levels 0 or 1."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise VectorError(f"cannot read {path}: {error.strerror}")
    pins = {}
    current = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        start = re.match(r"^vtester_(\w+) t_\1 0 pwl\(0 (0|\{vdd\})$", line.strip())
        if start:
            current = start[1]
            if current in pins:
                raise VectorError(f"{path}:{number}: pin {current} given twice")
            pins[current] = {"start": int(start[2] != "0"), "edges": []}
            continue
        if current is None:
            raise VectorError(f"{path}:{number}: points before any source")
        if words == ["+", ")"]:
            current = None
            continue
        if len(words) != 5 or words[0] != "+":
            raise VectorError(f"{path}:{number}: expected '+ TIME LEVEL TIME LEVEL'")
        times = [NUMBER.match(words[1]), NUMBER.match(words[3])]
        levels = [LEVEL.match(words[2]), LEVEL.match(words[4])]
        if not all(times) or not all(levels) or words[2] == words[4]:
            raise VectorError(f"{path}:{number}: expected one edge between 0 and {{vdd}}")
        pins[current]["edges"].append((float(times[0][1]) * 1e-9, int(words[4] != "0")))
    if current is not None:
        raise VectorError(f"{path}: source {current} is not closed")
    for name in ("sclk", "sdi", "csn", "rst_n"):
        if name not in pins:
            raise VectorError(f"{path}: no tester pin {name}")
    return pins


def level_at(pin, time):
    level = pin["start"]
    for edge, value in pin["edges"]:
        if edge > time:
            break
        level = value
    return level


def select_events(pins):
    """(time, code_a, code_b, en_a, en_b) after each edge of csn, as tap_ctrl decodes the
    frames, with a code of None while that path's gates are open."""
    release = [time for time, value in pins["rst_n"]["edges"] if value]
    if not release:
        raise VectorError("rst_n is never released")
    release = release[0]
    clocks = [time for time, value in pins["sclk"]["edges"] if value]
    events = []
    en_a, code_a, en_b, code_b = 0, 0, 0, 0
    frame_start = None
    for time, value in pins["csn"]["edges"]:
        if not value:
            frame_start = time
            events.append((time, None, None, en_a, en_b))
            continue
        if frame_start is None:
            raise VectorError(f"csn rises at {time * 1e6:g} us without falling")
        bits = [level_at(pins["sdi"], clock) for clock in clocks if frame_start < clock < time]
        if time > release and len(bits) == 8:
            en_a, en_b = bits[0], bits[4]
            code_a = 4 * bits[1] + 2 * bits[2] + bits[3]
            code_b = 4 * bits[5] + 2 * bits[6] + bits[7]
        events.append((time + MAKE_DELAY, code_a if en_a else None, code_b if en_b else None, en_a, en_b))
        frame_start = None
    if not events:
        raise VectorError("no frame")
    return events


def attenuator(channel):
    return lambda code_a, code_b, en_a, en_b: "{vdd}" if channel in (code_a, code_b) else "0"


def enable(path):
    return lambda code_a, code_b, en_a, en_b: "{vdd}" if (en_a, en_b)[path] else "0"


def select_level(path):
    def level(code_a, code_b, en_a, en_b):
        code = (code_a, code_b)[path]
        return "0" if code is None else f"{{{code + 1} * sel_step}}"
    return level


def gate(path, channel):
    return lambda code_a, code_b, en_a, en_b: "{vdd}" if (code_a, code_b)[path] == channel else "0"


# the model's select levels and enables
MODEL_SOURCES = [("sel_a", select_level(0)), ("ena", enable(0)), ("sel_b", select_level(1)), ("enb", enable(1)),
                 ("att_en0", attenuator(6)), ("att_en1", attenuator(7))]

# tap_path's selects and enables, the bias enable on while either path is
GATE_SOURCES = ([(f"sel{k}", gate(0, k)) for k in range(8)] + [("ena", enable(0))]
                + [(f"selb{k}", gate(1, k)) for k in range(8)] + [("enb", enable(1))]
                + [("att_en0", attenuator(6)), ("att_en1", attenuator(7)),
                   ("en", lambda code_a, code_b, en_a, en_b: "{vdd}" if en_a or en_b else "0")])


def write_points(events, sources):
    points = {name: ["0 0"] for name, _ in sources}
    levels = {name: "0" for name, _ in sources}
    for time, *state in events:
        for name, level in sources:
            new = level(*state)
            if new != levels[name]:
                points[name].append(f"{time * 1e9:.1f}n {levels[name]} {(time + EDGE) * 1e9:.1f}n {new}")
                levels[name] = new
    return points


def write_sources(events, path):
    points = write_points(events, MODEL_SOURCES)
    with open(path, "w") as handle:
        handle.write("* model selects and enables, written by benches/model/select.py\n")
        for name, _ in MODEL_SOURCES:
            handle.write(f"vmodel_{name} {name} 0 pwl({points[name][0]}\n")
            for point in points[name][1:]:
                handle.write(f"+ {point}\n")
            handle.write("+ )\n")


def write_gates(events, path):
    """One select per channel and path and the enables at VDD levels, each behind 1 kOhm,
    for the transistor path."""
    points = write_points(events, GATE_SOURCES)
    with open(path, "w") as handle:
        handle.write("* path selects and enables, written by benches/model/select.py\n")
        for name, _ in GATE_SOURCES:
            handle.write(f"vgate_{name} gate_{name} 0 pwl({points[name][0]}\n")
            for point in points[name][1:]:
                handle.write(f"+ {point}\n")
            handle.write("+ )\n")
            handle.write(f"rgate_{name} gate_{name} {name} 1k\n")


def main():
    arguments = sys.argv[1:]
    write = write_sources
    if arguments[:1] == ["--gates"]:
        write = write_gates
        arguments = arguments[1:]
    if len(arguments) != 2:
        print("usage: select.py [--gates] VECTORS_INC SOURCES_INC", file=sys.stderr)
        sys.exit(2)
    try:
        write(select_events(read_vectors(arguments[0])), arguments[1])
    except VectorError as error:
        print(f"select.py: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
