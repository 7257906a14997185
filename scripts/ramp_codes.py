#!/usr/bin/env python3
# ============================================================================
# ramp_codes.py        code, linearity and hold figures of a ramp run
# ============================================================================
"""Read the waveforms that a ramp deck wrote and print its figures.

Usage: ramp_codes.py slow|ramp|list [FILE]

slow and ramp print the bench's figures, list prints every conversion.
FILE defaults to $SIGNOFF_DIR/ramp.dat. The corner comes from SIGNOFF_PROCESS,
SIGNOFF_VDD, SIGNOFF_VRL and SIGNOFF_VRH.
"""

import math
import os
import re
import sys

CODES = 8
LEAF = re.compile(r"clk_leaf[1-9]\d*")

# Hold of sky130_fd_sc_hd__dfrtn_1 (D against CLK_N falling), ns, from the
# kit's Liberty at 0.1 ns clock and data transitions, the larger of rise and
# fall and of the two temperatures: tt_025C_1v80 0.094 (tt_100C 0.083),
# ss_n40C_1v60 0.214 (ss_100C 0.154), ff_n40C_1v95 0.073 (ff_100C 0.058).
# The kit has no sf or fs Liberty, so those take the slow value.
HOLD_NS = {"tt": 0.094, "ss": 0.214, "sf": 0.214, "fs": 0.214, "ff": 0.073}


class RampError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def short_name(column):
    name = column.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise RampError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise RampError(f"{path} holds no waveform")
    names = [short_name(word) for word in lines[0]]
    if names[0] != "time":
        raise RampError(f"{path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RampError(f"{path} line {number} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RampError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise RampError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RampError(f"{path}: time does not rise")
    return columns


def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise RampError(f"the waveform has no {', '.join(missing)}")


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise RampError(f"{when * 1e9:.3f} ns lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def conversions(columns, vdd, vrl, vrh):
    """(sampled input, output code, ideal code) of each conversion after reset.

    A sample is taken on a CLK rising edge, captured on the falling edge that
    follows and registered on the next rising edge, so its code is read three
    quarters of a period after that edge.
    """
    need(columns, "clk", "rst_n", "vin", "d0", "d1", "d2")
    time, half = columns["time"], vdd / 2
    released = crossings(time, columns["rst_n"], half, True)
    if not released:
        raise RampError("RST_N is never released")
    rises = [edge for edge in crossings(time, columns["clk"], half, True) if edge > released[-1]]
    lsb = (vrh - vrl) / CODES
    found = []
    for sample, registered in zip(rises, rises[1:]):
        period = registered - sample
        read = registered + 0.75 * period
        if read > time[-1]:
            break
        vin = value_at(time, columns["vin"], sample)
        code = sum((value_at(time, columns[f"d{bit}"], read) > half) << bit for bit in range(3))
        ideal = min(max(math.floor((vin - vrl) / lsb), 0), CODES - 1)
        found.append((vin, code, ideal))
    if len(found) < 2:
        raise RampError(f"the run holds {len(found)} conversions")
    return found


def code_error(found):
    return max(abs(code - ideal) for _, code, ideal in found)


def missing_codes(found):
    return CODES - len({code for _, code, _ in found})


def dnl(found, vrl, vrh):
    """Largest absolute DNL of codes 1 to 6 from the code density of a ramp."""
    lsb = (vrh - vrl) / CODES
    inputs = [vin for vin, _, _ in found]
    if inputs[0] > vrl + lsb or inputs[-1] < vrh - lsb:
        raise RampError("the ramp does not span the first and last transitions")
    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    counts = [0] * CODES
    for _, code, _ in found:
        counts[code] += 1
    return max(abs(counts[code] * step / lsb - 1) for code in range(1, CODES - 1))


def clock_leaves(columns):
    """The encoder's clock tree leaves at its input register, clk_leaf1 and on."""
    names = sorted((name for name in columns if LEAF.fullmatch(name)), key=lambda name: int(name[8:]))
    if not names:
        raise RampError("the waveform has no clock leaf of the encoder (clk_leaf1 and on)")
    return names


def slice_delays(columns, vdd, rising, leaves=()):
    """Delays to the slice output edges in the half period after each CLK edge
    of one direction after reset, in s. With leaves, each counts from the
    latest edge of those clock nets in that half period instead."""
    need(columns, "clk", "rst_n", *leaves, *(f"t{bit}" for bit in range(1, 8)))
    time, half = columns["time"], vdd / 2
    direction = "rising" if rising else "falling"
    released = crossings(time, columns["rst_n"], half, True)
    if not released:
        raise RampError("RST_N is never released")
    clocks = [edge for edge in crossings(time, columns["clk"], half, rising) if edge > released[-1]]
    if len(clocks) < 2:
        raise RampError(f"the run holds fewer than two CLK {direction} edges")
    period = clocks[1] - clocks[0]
    leaf_edges = [crossings(time, columns[name], half, rising) for name in leaves]
    edges = []
    for bit in range(1, 8):
        values = columns[f"t{bit}"]
        edges += crossings(time, values, half, True) + crossings(time, values, half, False)
    delays = []
    for clock in clocks:
        end = clock + period / 2
        start = clock
        if leaves:
            if end > time[-1]:
                continue
            for name, found in zip(leaves, leaf_edges):
                inside = [edge for edge in found if clock <= edge < end]
                if not inside:
                    raise RampError(f"{name} has no {direction} edge within half a period of CLK at {clock * 1e9:.3f} ns")
                start = max(start, inside[0])
        delays += [edge - start for edge in edges if clock <= edge < end]
    if not delays:
        raise RampError(f"no slice output moves after a CLK {direction} edge")
    return delays


def decision_time(columns, vdd):
    """Latest slice output edge after CLK rising, in ns."""
    return max(slice_delays(columns, vdd, True)) * 1e9


def reset_time(columns, vdd):
    """Earliest slice output edge after CLK falling, in ns."""
    return min(slice_delays(columns, vdd, False)) * 1e9


def hold_margin(columns, vdd, hold):
    """Least time from CLK falling at the input register's clock pins to the
    first slice output leaving its decision, less the register's hold, in ns."""
    return min(slice_delays(columns, vdd, False, clock_leaves(columns))) * 1e9 - hold


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def corner_settings(environ):
    try:
        process = environ["SIGNOFF_PROCESS"]
        vdd, vrl, vrh = (float(environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VRL", "SIGNOFF_VRH"))
    except KeyError as error:
        raise RampError(f"{error.args[0]} is not set") from None
    except ValueError:
        raise RampError("a corner setting is not a number") from None
    if process not in HOLD_NS:
        raise RampError(f"no flip-flop hold is known for process {process}")
    return process, vdd, vrl, vrh


def figures(mode, columns, process, vdd, vrl, vrh):
    found = conversions(columns, vdd, vrl, vrh)
    result = {"conversions": len(found)}
    if mode == "slow":
        result["codes"] = CODES - missing_codes(found)
        result["dnl_lsb"] = dnl(found, vrl, vrh)
    elif mode == "ramp":
        result["error_lsb"] = code_error(found)
        result["missing_codes"] = missing_codes(found)
        result["hold_margin_ns"] = hold_margin(columns, vdd, HOLD_NS[process])
        result["t_decide_ns"] = decision_time(columns, vdd)
        result["t_reset_ns"] = reset_time(columns, vdd)
    else:
        raise RampError(f"unknown mode {mode}")
    return result


def listing(columns, vdd, vrl, vrh):
    lines = [f"{'sample':>6} {'vin_v':>8} {'code':>4} {'ideal':>5}"]
    for index, (vin, code, ideal) in enumerate(conversions(columns, vdd, vrl, vrh)):
        lines.append(f"{index:6d} {vin:8.4f} {code:4d} {ideal:5d}")
    return "\n".join(lines)


def main(argv, environ):
    if len(argv) not in (2, 3) or argv[1] not in ("slow", "ramp", "list"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        process, vdd, vrl, vrh = corner_settings(environ)
        path = argv[2] if len(argv) == 3 else os.path.join(environ.get("SIGNOFF_DIR", "."), "ramp.dat")
        columns = read_table(path)
        if argv[1] == "list":
            print(listing(columns, vdd, vrl, vrh))
            return 0
        result = figures(argv[1], columns, process, vdd, vrl, vrh)
    except RampError as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, os.environ))
