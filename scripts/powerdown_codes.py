#!/usr/bin/env python3
# ============================================================================
# powerdown_codes.py        power-down current and wake-up figures
# ============================================================================
"""Read the waveforms that the power-down deck wrote and print its figures.

Usage: powerdown_codes.py [list] [FILE]

list prints every conversion read after PD falls. FILE defaults to $SIGNOFF_DIR/powerdown.dat. The corner comes from
SIGNOFF_VDD, SIGNOFF_VRL and SIGNOFF_VRH.
"""

import math
import os
import sys

from ramp_codes import RampError, crossings, need, read_table, value_at

CODES = 8

# The supply current is averaged over WINDOW, ending GUARD before the first
# CLK rising edge. RST_N must be released at least SETTLE before the window
# opens, and the two halves of the window must agree within DRIFT of their
# mean plus DRIFT_UA, or the circuit has not settled.
WINDOW = 100e-9
GUARD = 20e-9
SETTLE = 50e-9
DRIFT = 0.05
DRIFT_UA = 0.01

# An output bit is at a valid level below 0.3 VDD or above 0.7 VDD.
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7

# Conversions that must follow the wake-up, so that a late wrong code is seen
AFTER_WAKE = 8


class PowerdownError(Exception):
    pass


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def single_edge(time, values, level, rising, name):
    edges = crossings(time, values, level, rising)
    direction = "rises" if rising else "falls"
    if len(edges) != 1:
        raise PowerdownError(f"{name} {direction} {len(edges)} times, not once")
    return edges[0]


def events(columns, vdd):
    """RST_N release, PD falling and the CLK rising edges, in s."""
    need(columns, "clk", "rst_n", "pd")
    time, half = columns["time"], vdd / 2
    released = single_edge(time, columns["rst_n"], half, True, "RST_N")
    if columns["pd"][0] < half:
        raise PowerdownError("PD is low at the start of the run")
    pd_fall = single_edge(time, columns["pd"], half, False, "PD")
    rises = crossings(time, columns["clk"], half, True)
    if not rises:
        raise PowerdownError("CLK never rises")
    if rises[0] < released:
        raise PowerdownError("CLK runs before RST_N is released")
    if not rises[0] < pd_fall < rises[-1]:
        raise PowerdownError("PD does not fall while CLK runs")
    return released, pd_fall, rises


# ----------------------------------------------------------------------------
# Power-down current
# ----------------------------------------------------------------------------

def average(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal."""
    points = [(start, value_at(time, values, start))]
    points += [(when, value) for when, value in zip(time, values) if start < when < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((later - earlier) * (first + second) / 2 for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (stop - start)


def supply_current(columns, vdd):
    """VDD current with PD high and CLK held low, in uA."""
    need(columns, "supply_current")
    time = columns["time"]
    released, pd_fall, rises = events(columns, vdd)
    stop = rises[0] - GUARD
    start = stop - WINDOW
    if start < released + SETTLE:
        raise PowerdownError("the run leaves no settled window between RST_N and the first CLK edge")
    inside = [index for index, when in enumerate(time) if start <= when <= stop]
    if any(columns["clk"][index] > LOW_LEVEL * vdd for index in inside):
        raise PowerdownError("CLK is not low throughout the current window")
    if any(columns["pd"][index] < HIGH_LEVEL * vdd for index in inside):
        raise PowerdownError("PD is not high throughout the current window")
    values = columns["supply_current"]
    middle = (start + stop) / 2
    first = average(time, values, start, middle) * 1e6
    second = average(time, values, middle, stop) * 1e6
    mean = (first + second) / 2
    if abs(first - second) > DRIFT * abs(mean) + DRIFT_UA:
        raise PowerdownError(f"the supply current moves from {first:.4g} uA to {second:.4g} uA within the window")
    return mean


# ----------------------------------------------------------------------------
# Conversions after PD falls
# ----------------------------------------------------------------------------

def conversions(columns, vdd, vrl, vrh):
    """(registering edge, sampled input, code, ideal code, unknown bits) of
    each conversion whose code is read after PD falls.

    A sample is taken on a CLK rising edge and its code registered on the
    next one, and read three quarters of a period later.
    """
    need(columns, "vin", "d0", "d1", "d2")
    time = columns["time"]
    _, pd_fall, rises = events(columns, vdd)
    lsb = (vrh - vrl) / CODES
    found = []
    for sample, registered in zip(rises, rises[1:]):
        read = registered + 0.75 * (registered - sample)
        if read > time[-1]:
            break
        if read < pd_fall:
            continue
        levels = [value_at(time, columns[f"d{bit}"], read) for bit in range(3)]
        code = sum((level > vdd / 2) << bit for bit, level in enumerate(levels))
        unknown = sum(LOW_LEVEL * vdd <= level <= HIGH_LEVEL * vdd for level in levels)
        vin = value_at(time, columns["vin"], sample)
        ideal = min(max(math.floor((vin - vrl) / lsb), 0), CODES - 1)
        found.append((registered, vin, code, ideal, unknown))
    if not found:
        raise PowerdownError("no conversion is read after PD falls")
    return found


def wake_time(found, pd_fall):
    """PD falling to the registering edge of the first conversion from which
    on every code is within 1 LSB of its sample, in us."""
    first = len(found)
    while first > 0 and abs(found[first - 1][2] - found[first - 1][3]) <= 1:
        first -= 1
    if len(found) - first < AFTER_WAKE:
        raise PowerdownError(f"only {len(found) - first} conversions are within 1 LSB at the end of the run, not {AFTER_WAKE}")
    return (found[first][0] - pd_fall) * 1e6


def wrong_codes(found):
    return sum(code != 0 and abs(code - ideal) > 1 for _, _, code, ideal, _ in found)


def unknown_outputs(found):
    return sum(unknown for *_, unknown in found)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def corner_settings(environ):
    try:
        return tuple(float(environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VRL", "SIGNOFF_VRH"))
    except KeyError as error:
        raise PowerdownError(f"{error.args[0]} is not set") from None
    except ValueError:
        raise PowerdownError("a corner setting is not a number") from None


def figures(columns, vdd, vrl, vrh):
    _, pd_fall, _ = events(columns, vdd)
    found = conversions(columns, vdd, vrl, vrh)
    return {
        "pd_supply_current_ua": supply_current(columns, vdd),
        "wake_conversions":     len(found),
        "wake_time_us":         wake_time(found, pd_fall),
        "wake_wrong_codes":     wrong_codes(found),
        "wake_unknown_outputs": unknown_outputs(found),
    }


def listing(columns, vdd, vrl, vrh):
    _, pd_fall, _ = events(columns, vdd)
    lines = [f"{'after_pd_ns':>11} {'vin_v':>8} {'code':>4} {'ideal':>5} {'unknown':>7}"]
    for registered, vin, code, ideal, unknown in conversions(columns, vdd, vrl, vrh):
        lines.append(f"{(registered - pd_fall) * 1e9:11.3f} {vin:8.4f} {code:4d} {ideal:5d} {unknown:7d}")
    return "\n".join(lines)


def main(argv, environ):
    arguments = argv[1:]
    show = bool(arguments) and arguments[0] == "list"
    if show:
        arguments = arguments[1:]
    if len(arguments) > 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        vdd, vrl, vrh = corner_settings(environ)
        path = arguments[0] if arguments else os.path.join(environ.get("SIGNOFF_DIR", "."), "powerdown.dat")
        columns = read_table(path)
        if show:
            print(listing(columns, vdd, vrl, vrh))
            return 0
        result = figures(columns, vdd, vrl, vrh)
    except (PowerdownError, RampError) as error:
        print(f"powerdown_codes: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, os.environ))
