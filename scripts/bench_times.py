#!/usr/bin/env python3
# ============================================================================
# bench_times.py        time of each bench run in a sign-off folder
# ============================================================================
"""Mean and longest time of the runs of each bench, per corner.

Usage: bench_times.py SPEC_FOLDER

SPEC_FOLDER is the spec folder of a signoff run or sim (build/signoff/NAME/spec),
holding BENCH/RUN folders such as threshold/tt_sample_3. The time of one run is
from its first file written to its last. signoff keeps one process per core,
so this stands for the CPU time of a single-process run.
"""

import os
import re
import sys

RUN = re.compile(r"^(?P<corner>.+?)(_sample_\d+)?$")


class TimesError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the first file of a run folder to its last."""
    stamps = []
    for root, _, files in os.walk(folder):
        stamps += [os.path.getmtime(os.path.join(root, name)) for name in files]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds fewer than two files")
    return max(stamps) - min(stamps)


def bench_times(spec):
    """{bench: {corner: [seconds, ...]}} of every run below spec."""
    if not os.path.isdir(spec):
        raise TimesError(f"no folder {spec}")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            if not os.path.isdir(os.path.join(path, run)):
                continue
            corner = RUN.match(run).group("corner")
            seconds = run_seconds(os.path.join(path, run))
            times.setdefault(bench, {}).setdefault(corner, []).append(seconds)
    if not times:
        raise TimesError(f"{spec} holds no bench runs")
    return times


def table(times):
    lines = ["| bench | corner | runs | mean (s) | longest (s) |", "|---|---|---|---|---|"]
    for bench, corners in times.items():
        for corner, seconds in corners.items():
            lines.append(f"| {bench} | {corner} | {len(seconds)} | "
                         f"{sum(seconds) / len(seconds):.0f} | {max(seconds):.0f} |")
    total = sum(sum(seconds) for corners in times.values() for seconds in corners.values())
    lines.append(f"\ntotal run time {total / 60:.1f} minutes")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        print(table(bench_times(argv[1])))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
