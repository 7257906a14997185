#!/usr/bin/env python3
# ============================================================================
# plot_model_records.py        datasheet plots of the model records
# ============================================================================
"""Draw the model's linearity and spectrum plots.

Usage: plot_model_records.py RECORDS OUTPUT_FOLDER

RECORDS is the folder of make model-linearity and make model-spectrum
(build/model_records). The linearity plot shows the nominal case and the
spread of the threshold run's samples, the spectrum plot the nominal case.
"""

import csv
import os
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import model_records  # noqa: E402

CODES = model_records.CODES


def read_results(path):
    try:
        with open(path) as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise SystemExit(f"plot_model_records: cannot read {path}: {error.strerror}")
    if not rows:
        raise SystemExit(f"plot_model_records: {path} holds no case")
    return rows


def linearity(results, output):
    nominal = [row for row in results if row["set"] == "nominal"]
    samples = [row for row in results if row["set"].endswith("_samples")]
    if len(nominal) != 1 or not samples:
        raise SystemExit("plot_model_records: the linearity results need the nominal case and samples")
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for axis, name, codes in ((axes[0], "dnl", range(1, CODES - 1)), (axes[1], "inl", range(1, CODES))):
        codes = list(codes)
        spread = numpy.array([[float(row[f"{name}_{code}"]) for code in codes] for row in samples])
        axis.fill_between(codes, spread.min(axis=0), spread.max(axis=0), color="C0", alpha=0.2,
                          label=f"least to greatest, {len(samples)} samples")
        axis.plot(codes, numpy.percentile(spread, 95, axis=0), "--", color="C0", linewidth=0.8)
        axis.plot(codes, numpy.percentile(spread, 5, axis=0), "--", color="C0", linewidth=0.8,
                  label="5 % and 95 %")
        axis.plot(codes, [float(nominal[0][f"{name}_{code}"]) for code in codes], "o-", color="C3",
                  markersize=3, label="ideal thresholds")
        axis.set_xlabel("code")
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.set_xticks(codes)
        axis.grid(alpha=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=7, frameon=False)
    figure.suptitle("Model code density, 65,536-sample ramp, sf_cold mismatch", fontsize=9)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(output)


def spectrum(record, output):
    header, _, codes = model_records.read_record(record)
    count = len(codes)
    values = codes - codes.mean()
    power = numpy.abs(numpy.fft.rfft(values)) ** 2 / count ** 2
    power[1:(count + 1) // 2] *= 2
    full_scale = (CODES / 2) ** 2 / 2
    level = 10 * numpy.log10(numpy.maximum(power[1:], 1e-20) / full_scale)
    rate_mhz = 1e3 / float(header["period_ns"])
    frequency = numpy.arange(1, len(power)) * rate_mhz / count
    figure, axes = plt.subplots(figsize=(5, 2.8), dpi=100)
    axes.plot(frequency, level, ".", markersize=1.5, color="C0")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model output, {count}-point record, ideal thresholds", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    try:
        linearity(read_results(os.path.join(folder, "linearity", "results.csv")),
                  os.path.join(output, "model_linearity.png"))
        spectrum(os.path.join(folder, "spectrum", "nominal.rec"), os.path.join(output, "model_spectrum.png"))
    except model_records.RecordError as error:
        print(f"plot_model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
