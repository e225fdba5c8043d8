#!/usr/bin/env python3
"""Writes block-run outputs with known answers for tests/model_tests.sh into a folder."""

import cmath
import math
import sys

# the loop that the open-loop files describe, at 0.15 V, 0.3 V and 0.9 V
LOOP = {"bottom": (0.33e-6, 0.2e-6, 40e-9, 0.3e-3, 1e-12), "low": (0.3e-6, 0.2e-6, 40e-9, 0.3e-3, 1e-12),
        "high": (0.36e-6, 0.2e-6, 40e-9, 0.3e-3, 1e-12)}
LOADS = {"light": 22e-12, "heavy": 220e-12}
PAD = 1.2e3

# the bus law that the staircase's time constants follow
BUS = (2e9, 0.45, 1e8, 0.55, 0.03)
BUS_LEVELS = (200, 300, 400, 450, 550, 600, 650, 750, 800, 900, 1200)

# each tap's ratio error at 2.7 V in ppm, and the shared parabola about 2.7 V in ppm/V and ppm/V2
TAP_ERRORS = {6: 50.0, 7: -120.0}
TAP_SHAPE = (200.0, 300.0)
TAP_PINS = (2.694, 3.193, 1.796, 0.599)


def softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def bus_tau(volts):
    rate_n, edge_n, rate_p, edge_p, knee = BUS
    return 1 / (rate_n * knee * softplus((edge_n - volts) / knee) + rate_p * knee * softplus((volts - edge_p) / knee))


def loop_file(path, parameters, load):
    tau, tau_zero, tau_lead, gm_out, c_bout = parameters
    with open(path, "w") as handle:
        for index in range(301):
            frequency = 10e3 * 10 ** (index / 90)
            s = 2j * math.pi * frequency
            pad = 1 / (1 + s * PAD * load)
            first = 1 / (s * tau) + (tau_zero / tau) / (1 + s * tau_lead)
            gain = first * gm_out / (gm_out + s * c_bout + s * load * pad)
            handle.write(f" {frequency:.10e} {gain.real:.10e} {gain.imag:.10e} {pad.real:.10e} {pad.imag:.10e}\n")


def blocks_log(path):
    with open(path, "w") as handle:
        handle.write("Note: a block run\n")
        for level in BUS_LEVELS:
            handle.write(f"tau_bus_{level} = {bus_tau(level / 1000):.6e}\n")
        for line in ("offset = 0.0015", "rout = 1200", "block runs finished"):
            handle.write(line + "\n")


def taps_log(path):
    slope, curve = TAP_SHAPE
    with open(path, "w") as handle:
        handle.write("Note: a tap run\n")
        for channel, (tau, rin) in ((6, (1.0e-6, 4.4e6)), (7, (1.2e-6, 4.6e6))):
            handle.write(f"tau_tap{channel} = {tau:.6e}\nrin_att{channel} = {rin:.6e}\n")
            for level, pin in enumerate(TAP_PINS, start=1):
                offset = pin - 2.7
                error = TAP_ERRORS[channel] + slope * offset + curve * offset * offset
                handle.write(f"ratio{channel}_pin_{level} = {pin}\nratio{channel}_ppm_{level} = {error:.6f}\n")
        handle.write("tap runs finished\n")


def slew_log(path):
    with open(path, "w") as handle:
        handle.write("slew_v_per_us = 5.0e-01\nslew_rise_v_per_us = 6.0e-01\nslew_fall_v_per_us = 5.0e-01\n"
                     "source_ua = 8.0e+01\nsink_ua = 1.2e+02\n")


def floor_log(path):
    with open(path, "w") as handle:
        handle.write("Note: a floor run\nfloor_ua = 1.2e+01\nfloor runs finished\n")


def steps_log(path, times):
    """Printed steps as the judged decks write them, 1 V and 0.2 V each way into three loads on
    both pads, path B stepping the other way."""
    levels = ((0.1, 1.1), (1.1, 0.1), (0.5, 0.7), (0.7, 0.5))
    with open(path, "w") as handle:
        handle.write("Note: a wide run\n")
        index = 0
        for pad in ("aout", "aoutb"):
            for load in (10, 50, 100):
                for number, (initial, final) in enumerate(levels, start=1):
                    if pad == "aoutb":
                        initial, final = final, initial
                    handle.write(f"wide_step {pad} {load} {number} from_v {initial} to_v {final} us {times[index]}\n")
                    index += 1
        handle.write("wide steps finished\n")


def changed(times, index, value):
    result = list(times)
    result[index] = value
    return result


def main():
    folder = sys.argv[1]
    for level, parameters in LOOP.items():
        for load, capacitance in LOADS.items():
            loop_file(f"{folder}/loop_{level}_{load}.txt", parameters, capacitance)
    blocks_log(f"{folder}/blocks.log")
    taps_log(f"{folder}/taps.log")
    floor_log(f"{folder}/floor.log")
    slew_log(f"{folder}/slew.log")
    base = [4.0, 4.2, 3.6, 3.5, 4.4, 4.1, 4.5, 3.0, 3.8, 4.5, 6.0, 3.5,
            4.1, 4.0, 3.4, 3.7, 4.3, 4.2, 3.1, 4.4, 3.9, 4.6, 5.8, 3.6]
    steps_log(f"{folder}/steps_a.log", base)
    slower = changed(base, 10, 4.8)
    steps_log(f"{folder}/steps_b.log", slower)
    steps_log(f"{folder}/steps_c.log", changed(base, 3, 2.8))
    # path B's 50 pF rising 1 V step off by 31.25 %, beyond path A's 25 %, and then by 20 %
    steps_log(f"{folder}/steps_d.log", changed(slower, 17, 3.2))
    steps_log(f"{folder}/steps_e.log", changed(slower, 17, 3.5))

if __name__ == "__main__":
    main()
