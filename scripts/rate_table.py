#!/usr/bin/env python3
# ============================================================================
# rate_table.py        highest clean clock rate of the ramp runs
# ============================================================================
"""Tabulate the ramp runs of make rate and give each corner's highest clean rate.

Usage: rate_table.py RAMP_FOLDER CORNERS RATES

RAMP_FOLDER holds one folder for each corner and clock period, named as
signoff names them (ss_cold_tclk_5n), each with the post.log of
scripts/ramp_codes.py. CORNERS and RATES (MS/s) list, with commas, the runs
that must be there.
"""

import math
import os
import re
import sys

RUN = re.compile(r"^(?P<corner>\w+?)_tclk_(?P<period>[0-9.eE+-]+[fpnum]?)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURES = ("error_lsb", "missing_codes", "hold_margin_ns", "t_decide_ns")
LINE = re.compile(r"^(\w+) = (\S+)$")


class RateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def rate_of(period):
    """Clock rate in MS/s of a period written as signoff names it (6.66667n)."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", period)
    try:
        seconds = float(match[1]) * SCALE[match[2]] if match else math.nan
    except ValueError:
        seconds = math.nan
    if not seconds > 0:
        raise RateError(f"{period} is no clock period")
    return round(1e-6 / seconds, 1)


def read_figures(path):
    """The ramp figures that ramp_codes.py printed into one post.log."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RateError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if match and match[1] in FIGURES:
            try:
                value = float(match[2])
            except ValueError:
                raise RateError(f"{path}: {match[1]} is not a number") from None
            if not math.isfinite(value):
                raise RateError(f"{path}: {match[1]} is not finite")
            found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RateError(f"{path} gives no {', '.join(missing)}")
    return found


def read_runs(folder):
    """{corner: {rate: figures}} of every run folder below folder."""
    if not os.path.isdir(folder):
        raise RateError(f"no folder {folder}")
    runs = {}
    for name in sorted(os.listdir(folder)):
        match = RUN.match(name)
        if not match or not os.path.isdir(os.path.join(folder, name)):
            continue
        rate = rate_of(match["period"])
        figures = read_figures(os.path.join(folder, name, "post.log"))
        runs.setdefault(match["corner"], {})[rate] = figures
    return runs


def check_complete(runs, corners, rates):
    for corner in corners:
        if corner not in runs:
            raise RateError(f"no run at {corner}")
        missing = [rate for rate in rates if rate not in runs[corner]]
        if missing:
            raise RateError(f"{corner} has no run at {', '.join(f'{rate:g}' for rate in missing)} MS/s")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def clean(figures):
    return figures["error_lsb"] == 0 and figures["missing_codes"] == 0


def highest_clean(by_rate):
    """Highest rate at which that run and every slower one are clean, or None."""
    best = None
    for rate in sorted(by_rate):
        if not clean(by_rate[rate]):
            break
        best = rate
    return best


def table(runs, corners, rates):
    lines = ["| corner | rate (MS/s) | code error (LSB) | missing codes | hold margin (ns) | latest decision (ns) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        for rate in sorted(rates):
            figures = runs[corner][rate]
            lines.append(f"| {corner} | {rate:g} | {figures['error_lsb']:g} | {figures['missing_codes']:g} | "
                         f"{figures['hold_margin_ns']:.3f} | {figures['t_decide_ns']:.3f} |")
    lines += ["", "| corner | highest clean rate (MS/s) |", "|---|---|"]
    for corner in corners:
        best = highest_clean({rate: runs[corner][rate] for rate in rates})
        lines.append(f"| {corner} | {'none' if best is None else f'{best:g}'} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        corners = [word for word in argv[2].split(",") if word]
        try:
            rates = [round(float(word), 1) for word in argv[3].split(",") if word]
        except ValueError:
            raise RateError(f"{argv[3]} is no list of rates") from None
        if not corners or not rates:
            raise RateError("no corner or no rate is asked for")
        runs = read_runs(argv[1])
        check_complete(runs, corners, rates)
        print(table(runs, corners, rates))
    except RateError as error:
        print(f"rate_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
