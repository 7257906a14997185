#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py        datasheet plots from sign-off run results
# ============================================================================
"""Draw the datasheet's plots.

Usage: plot_datasheet.py RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER is the output folder of a sign-off run of signoff/atrex.toml,
which holds the waveforms of the slow ramp and the 50 MS/s ramp at tt and
spec/values.csv with the threshold rows of the five corners.
"""

import collections
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import ramp_codes  # noqa: E402

CORNERS = ["tt", "ss_cold", "sf_cold", "ff_hot", "fs_hot"]


def transfer(ramp_file, output):
    columns = ramp_codes.read_table(ramp_file)
    found = ramp_codes.conversions(columns, 1.8, 0.5, 1.3)
    inputs = [vin for vin, _, _ in found]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(inputs, [ideal for _, _, ideal in found], where="post", color="0.6", label="ideal")
    axes.plot(inputs, [code for _, code, _ in found], ".", markersize=3, color="C0", label="extracted array, tt")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("code")
    axes.set_title("Slow ramp at 50 MS/s, tt")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


def threshold_errors(values_file, output):
    bounds = collections.defaultdict(list)
    with open(values_file) as stream:
        for row in csv.DictReader(stream):
            if row["row"].startswith("threshold_error_t"):
                tap = int(row["row"][-1])
                corner = row["where"].split(",")[0]
                bounds[(tap, corner)].append(float(row["value"]))
    if not bounds:
        raise SystemExit(f"plot_datasheet: {values_file} holds no threshold rows")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        taps = [tap for tap in range(1, 8) if (tap, corner) in bounds]
        worst = [max(abs(value) for value in bounds[(tap, corner)]) for tap in taps]
        axes.bar([tap + (index - 2) * 0.16 for tap in taps], worst, width=0.16, label=corner)
    axes.axhline(35, color="C3", linestyle="--", label="limit")
    axes.set_xlabel("tap")
    axes.set_ylabel("|mean| + 3 sigma (mV)")
    axes.set_title("Threshold error, 20 samples, extracted array")
    axes.set_ylim(0, 40)
    axes.legend(ncol=6, fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(output)


def timing(ramp_file, output, cycles=3):
    """Three cycles of a 50 MS/s ramp at tt around VIN crossing tap 4."""
    columns = ramp_codes.read_table(ramp_file)
    ramp_codes.need(columns, "clk", "vin", "d0", "d1", "d2", *(f"t{bit}" for bit in range(1, 8)))
    time, half = columns["time"], 1.8 / 2
    rises = ramp_codes.crossings(time, columns["clk"], half, True)
    above = [index for index, edge in enumerate(rises)
             if ramp_codes.value_at(time, columns["vin"], edge) > 0.9]
    if not above or above[0] < 1 or len(rises) < above[0] + cycles:
        raise ramp_codes.RampError("the ramp does not cross tap 4 with cycles to spare")
    first_edge = above[0] - 1
    start, stop = rises[first_edge] - 2e-9, rises[first_edge + cycles] + 2e-9
    window = [index for index, moment in enumerate(time) if start <= moment <= stop]
    moments = [(time[index] - rises[first_edge]) * 1e9 for index in window]

    # one trace per logic signal, stacked
    traces = [("CLK", columns["clk"])]
    traces += [(f"T{bit}", columns[f"t{bit}"]) for bit in range(7, 0, -1)]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for row, (name, values) in enumerate(traces):
        level = len(traces) - 1 - row
        upper.plot(moments, [level + 0.8 * values[index] / 1.8 for index in window], color="C0" if row else "k")
        upper.text(moments[0] - 0.3, level + 0.3, name, ha="right", fontsize=8)
    upper.set_yticks([])
    upper.set_title("CLK, slice outputs and code, 50 MS/s ramp at tt")
    code = [sum((columns[f"d{bit}"][index] > half) << bit for bit in range(3)) for index in window]
    lower.step(moments, code, where="post", color="C1")
    lower.set_ylabel("D[2:0]")
    lower.yaxis.get_major_locator().set_params(integer=True)
    lower.set_xlabel("time from a CLK rising edge (ns)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, output = argv[1], argv[2]
    try:
        transfer(os.path.join(run, "spec", "ramp_slow", "tt", "ramp.dat"), os.path.join(output, "ramp_slow_tt.png"))
        timing(os.path.join(run, "spec", "ramp", "tt", "ramp.dat"), os.path.join(output, "timing_tt.png"))
    except ramp_codes.RampError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    threshold_errors(os.path.join(run, "spec", "values.csv"), os.path.join(output, "threshold_error.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
