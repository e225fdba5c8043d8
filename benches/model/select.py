#!/usr/bin/env python3
"""The model's sel and en sources from the tester vectors that scripts/frames.tcl writes."""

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
    """(time, sel code or None, en) of path A after each edge of csn, as tap_ctrl decodes the frames."""
    release = [time for time, value in pins["rst_n"]["edges"] if value]
    if not release:
        raise VectorError("rst_n is never released")
    release = release[0]
    clocks = [time for time, value in pins["sclk"]["edges"] if value]
    events = []
    enabled, code = 0, 0
    frame_start = None
    for time, value in pins["csn"]["edges"]:
        if not value:
            frame_start = time
            events.append((time, None, enabled))
            continue
        if frame_start is None:
            raise VectorError(f"csn rises at {time * 1e6:g} us without falling")
        bits = [level_at(pins["sdi"], clock) for clock in clocks if frame_start < clock < time]
        # path B's enable and code in the low nibble leave the model's path alone
        if time > release and len(bits) == 8:
            enabled = bits[0]
            code = 4 * bits[1] + 2 * bits[2] + bits[3]
        events.append((time + MAKE_DELAY, code if enabled else None, enabled))
        frame_start = None
    if not events:
        raise VectorError("no frame")
    return events


def write_sources(events, path):
    sel = ["0 0"]
    en = ["0 0"]
    sel_level, en_level = "0", "0"
    for time, code, enabled in events:
        new_sel = "0" if code is None else f"{{{code + 1} * sel_step}}"
        new_en = "{vdd}" if enabled else "0"
        if new_sel != sel_level:
            sel.append(f"{time * 1e9:.1f}n {sel_level} {(time + EDGE) * 1e9:.1f}n {new_sel}")
            sel_level = new_sel
        if new_en != en_level:
            en.append(f"{time * 1e9:.1f}n {en_level} {(time + EDGE) * 1e9:.1f}n {new_en}")
            en_level = new_en
    with open(path, "w") as handle:
        handle.write("* model select and enable, written by benches/model/select.py\n")
        for name, points in (("sel", sel), ("en", en)):
            handle.write(f"vmodel_{name} {name} 0 pwl({points[0]}\n")
            for point in points[1:]:
                handle.write(f"+ {point}\n")
            handle.write("+ )\n")


def write_gates(events, path):
    """One select per channel and the enable at VDD levels, for the transistor path."""
    names = [f"sel{k}" for k in range(8)] + ["en"]
    points = {name: ["0 0"] for name in names}
    levels = {name: "0" for name in names}
    for time, code, enabled in events:
        for name in names:
            if name == "en":
                new = "{vdd}" if enabled else "0"
            else:
                new = "{vdd}" if code is not None and name == f"sel{code}" else "0"
            if new != levels[name]:
                points[name].append(f"{time * 1e9:.1f}n {levels[name]} {(time + EDGE) * 1e9:.1f}n {new}")
                levels[name] = new
    with open(path, "w") as handle:
        handle.write("* path selects and enable, written by benches/model/select.py\n")
        for name in names:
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
