#!/usr/bin/env python3
# ============================================================================
# model_records.py        linearity and spectrum records of the model
# ============================================================================
"""Linearity and spectrum records of the converter model, run in Icarus.

Usage:
  model_records.py cases OUT [--threshold RUNS] [--model RUNS]
  model_records.py linearity CASES FOLDER
  model_records.py spectrum CASES FOLDER

cases writes a threshold file: the nominal case (ideal taps, no offset), one
case per mismatch sample of a threshold run (RUNS holds CORNER_sample_N
folders, each with a run.log printing error_t1_mv to error_t7_mv), and one
case per corner of a model bench run (RUNS holds CORNER folders, each with a
command.log printing tap_t1_v to tap_t7_v and offset_t1_mv to offset_t7_mv).

A threshold file has one line per case: its name, the set that it belongs
to, the seven tap voltages (V) and the seven slice offsets (mV). Lines
starting with # are comments.

linearity and spectrum simulate tb/atrex_model_records_tb.sv once for each
case and write FOLDER/results.csv and FOLDER/summary.md, which is printed.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import threshold_stats  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tb/atrex_model_records_tb.sv", "rtl/atrex_model.sv", "rtl/atrex_encoder.sv"]
TOP = "atrex_model_records_tb"

# ----------------------------------------------------------------------------
# Converter and stimulus
# ----------------------------------------------------------------------------

BITS = 3
CODES = 2 ** BITS
TAPS = CODES - 1
VDD = 1.8
VRL = 0.5
VRH = 1.3
LSB = (VRH - VRL) / CODES
PERIOD_NS = 20.0

# Ramp from half an LSB below VRL to half an LSB above VRH, one step of
# 13.7 uV (1.4e-4 LSB) per sample
RAMP = {"samples": 65536, "start": VRL - LSB / 2, "stop": VRH + LSB / 2}

# 4093 cycles in 8192 samples, 24.98 MHz at 50 MS/s, 0.04 dB below full scale
SINE = {"samples": 8192, "cycles": 4093, "center": (VRL + VRH) / 2,
        "peak": 0.398, "phase": 0.1}

PERCENTILES = (50, 95, 99)
LOW_PERCENTILES = (1, 5, 50)

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
MODEL_FIGURE = re.compile(r"^(tap|offset)_t([1-7])_(v|mv)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Threshold files
# ----------------------------------------------------------------------------

def ideal_taps():
    return [VRL + tap * LSB for tap in range(1, CODES)]


def write_cases(path, cases):
    header = ["case", "set"] + [f"tap_t{tap}_v" for tap in range(1, CODES)] \
        + [f"offset_t{tap}_mv" for tap in range(1, CODES)]
    lines = ["# " + " ".join(header)]
    for name, group, taps, offsets in cases:
        values = [f"{value:.6f}" for value in taps] + [f"{value:.4f}" for value in offsets]
        lines.append(" ".join([name, group] + values))
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read_cases(path):
    """List of (name, set, taps in V, offsets in mV)."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    cases, names = [], set()
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 + 2 * TAPS:
            raise RecordError(f"{path} line {number} has {len(words)} fields, not {2 + 2 * TAPS}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise RecordError(f"{path} line {number} holds a value that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path} line {number} holds a value that is not finite")
        if words[0] in names:
            raise RecordError(f"{path} names case {words[0]} twice")
        names.add(words[0])
        cases.append((words[0], words[1], values[:TAPS], values[TAPS:]))
    if not cases:
        raise RecordError(f"{path} holds no case")
    return cases


def threshold_cases(folder):
    """One case per mismatch sample: ideal taps, the sample's errors as offsets."""
    if not os.path.isdir(folder):
        raise RecordError(f"no run folder {folder}")
    found = []
    for name in os.listdir(folder):
        match = SAMPLE_FOLDER.match(name)
        if match:
            found.append((match.group(1), int(match.group(2)), name))
    if not found:
        raise RecordError(f"{folder} holds no sample run")
    cases = []
    for corner, _, name in sorted(found):
        try:
            errors = threshold_stats.read_sample(os.path.join(folder, name, "run.log"))
        except threshold_stats.StatsError as error:
            raise RecordError(str(error)) from None
        cases.append((name, f"{corner}_samples", ideal_taps(), errors))
    return cases


def model_cases(folder):
    """One case per corner of a model bench run, from its taps and offsets."""
    if not os.path.isdir(folder):
        raise RecordError(f"no run folder {folder}")
    cases = []
    for corner in sorted(os.listdir(folder)):
        path = os.path.join(folder, corner, "command.log")
        if not os.path.isfile(path):
            continue
        with open(path) as stream:
            lines = stream.read().splitlines()
        figures = {}
        for line in lines:
            match = MODEL_FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(4))
            except ValueError:
                raise RecordError(f"{path}: unreadable figure in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: figure is not finite in '{line.strip()}'")
            figures[(match.group(1), int(match.group(2)))] = value
        missing = [f"{kind}_t{tap}" for kind in ("tap", "offset") for tap in range(1, CODES)
                   if (kind, tap) not in figures]
        if missing:
            raise RecordError(f"{path}: no figure {', '.join(missing)}")
        taps = [figures[("tap", tap)] for tap in range(1, CODES)]
        offsets = [figures[("offset", tap)] for tap in range(1, CODES)]
        cases.append((corner, corner, taps, offsets))
    if not cases:
        raise RecordError(f"{folder} holds no corner run")
    return cases


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def parameters(taps, offsets):
    """Icarus -P options: taps as fractions of VRH - VRL, offsets in V."""
    options = []
    for tap in range(1, CODES):
        fraction = (taps[tap - 1] - VRL) / (VRH - VRL)
        options.append(f"-P{TOP}.TAP_{tap}={fraction:.12g}")
        options.append(f"-P{TOP}.OFFSET_{tap}={offsets[tap - 1] * 1e-3:.12g}")
    for name, value in (("VDD_V", VDD), ("VRL_V", VRL), ("VRH_V", VRH), ("PERIOD", PERIOD_NS)):
        options.append(f"-P{TOP}.{name}={value:.12g}")
    return options


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as stream:
            text = stream.read()
        raise RecordError(f"{command[0]} failed with exit code {result.returncode}:\n{text[-2000:]}")


def simulate(kind, taps, offsets, folder, name):
    """Compile the record testbench for one case, run it, return the record."""
    image = os.path.join(folder, f"{name}.vvp")
    record = os.path.join(folder, f"{name}.rec")
    run(["iverilog", "-g2012", *parameters(taps, offsets), "-o", image, *SOURCES],
        os.path.join(folder, f"{name}.iverilog.log"))
    settings = RAMP if kind == "linearity" else SINE
    plusargs = [f"+record={'ramp' if kind == 'linearity' else 'sine'}", f"+out={record}"]
    plusargs += [f"+{key}={value:.12g}" if isinstance(value, float) else f"+{key}={value}"
                 for key, value in settings.items()]
    run(["vvp", "-n", image, *plusargs], os.path.join(folder, f"{name}.vvp.log"))
    os.remove(image)
    return record


def read_record(path):
    """Header settings, input levels (V) and output codes of a record."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    header, levels, codes, ended = {}, [], [], False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise RecordError(f"{path} line {number} follows the end mark")
        if words[0] == "#":
            if words[1:] == ["end"]:
                ended = True
            elif len(words) == 3:
                header[words[1]] = words[2]
            else:
                raise RecordError(f"{path} line {number} is not a header line")
            continue
        if len(words) != 2 or len(words[1]) != BITS or set(words[1]) - {"0", "1"}:
            raise RecordError(f"{path} line {number} is not a level and a {BITS}-bit code: '{line}'")
        try:
            level = float(words[0])
        except ValueError:
            raise RecordError(f"{path} line {number} has no input level") from None
        if not math.isfinite(level):
            raise RecordError(f"{path} line {number} has no finite input level")
        levels.append(level)
        codes.append(int(words[1], 2))
    if not ended:
        raise RecordError(f"{path} has no end mark")
    for key in ("record", "samples", "vrl", "vrh"):
        if key not in header:
            raise RecordError(f"{path} gives no {key}")
    try:
        expected = int(header["samples"])
        header["vrl"], header["vrh"] = float(header["vrl"]), float(header["vrh"])
    except ValueError:
        raise RecordError(f"{path} has an unreadable header") from None
    if len(codes) != expected:
        raise RecordError(f"{path} holds {len(codes)} samples, not {expected}")
    return header, numpy.array(levels), numpy.array(codes)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def code_density(levels, codes, vrl, vrh, codes_count=CODES):
    """DNL of codes 1 to N - 2 and INL of codes 1 to N - 1, in LSB.

    The ramp's transition k lies where its count of codes below k ends.
    DNL is each inner code's width against the ideal LSB, and INL the
    distance of each code's lower transition from VRL + k LSB, with no gain
    or offset taken out.
    """
    count = len(levels)
    if count < 2 * codes_count:
        raise RecordError(f"a ramp of {count} samples is too short")
    step = (levels[-1] - levels[0]) / (count - 1)
    if step <= 0 or numpy.max(numpy.abs(numpy.diff(levels) - step)) > 1e-3 * step:
        raise RecordError("the input levels are not an even rising ramp")
    if codes[0] != 0 or codes[-1] != codes_count - 1:
        raise RecordError("the ramp does not span the first and last transitions")
    lsb = (vrh - vrl) / codes_count
    start = levels[0] - step / 2
    transitions = numpy.array([start + step * numpy.count_nonzero(codes < k)
                               for k in range(1, codes_count)])
    dnl = numpy.diff(transitions) / lsb - 1
    inl = (transitions - (vrl + lsb * numpy.arange(1, codes_count))) / lsb
    return dnl, inl


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spectrum(codes, cycles, codes_count=CODES):
    """SNDR, ENOB, SFDR, largest spur's bin and signal level of a coherent
    sine record.

    The one-sided power spectrum of the codes is taken with no window. The
    signal is bin cycles alone, and every other bin but DC is noise or
    distortion.
    """
    count = len(codes)
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise RecordError(f"{cycles} cycles in {count} samples is not a coherent record")
    values = numpy.asarray(codes, dtype=float)
    values = values - values.mean()
    power = numpy.abs(numpy.fft.rfft(values)) ** 2 / count ** 2
    power[1:(count + 1) // 2] *= 2
    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise RecordError("the record holds no signal or no error")
    sndr = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest.max())
    full_scale = (codes_count / 2) ** 2 / 2
    spur = int(numpy.argmax(rest))
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": sfdr,
        "spur_bin": spur,
        "spur_harmonic": harmonic(spur, cycles, count),
        "signal_dbfs": 10 * math.log10(signal / full_scale),
    }


def harmonic(spur, cycles, count):
    """Lowest harmonic of the signal that folds into bin spur.

    With cycles and count coprime every bin is some harmonic, so only a low
    order says much.
    """
    for order in range(2, count):
        folded = order * cycles % count
        if min(folded, count - folded) == spur:
            return order
    return 0


# ----------------------------------------------------------------------------
# Records of every case
# ----------------------------------------------------------------------------

def figures(kind, record):
    header, levels, codes = read_record(record)
    if kind == "linearity":
        if header["record"] != "ramp":
            raise RecordError(f"{record} is not a ramp record")
        dnl, inl = code_density(levels, codes, header["vrl"], header["vrh"])
        result = {f"dnl_{code}": value for code, value in enumerate(dnl, start=1)}
        result.update({f"inl_{code}": value for code, value in enumerate(inl, start=1)})
        result["worst_dnl"] = float(numpy.max(numpy.abs(dnl)))
        result["worst_inl"] = float(numpy.max(numpy.abs(inl)))
        return result
    if header["record"] != "sine" or "cycles" not in header:
        raise RecordError(f"{record} is not a sine record")
    return spectrum(codes, int(header["cycles"]))


def loaded_delta(values, taps, offsets):
    """Largest distance of a measured transition from its loaded threshold, mV."""
    return max(abs(VRL + (tap + values[f"inl_{tap}"]) * LSB - taps[tap - 1] - offsets[tap - 1] * 1e-3)
               for tap in range(1, CODES)) * 1e3


def record_all(kind, cases, folder):
    """case -> (set, figures). Records are kept only for sets of one case."""
    os.makedirs(folder, exist_ok=True)
    sizes = {}
    for _, group, _, _ in cases:
        sizes[group] = sizes.get(group, 0) + 1
    results = {}
    for name, group, taps, offsets in cases:
        record = simulate(kind, taps, offsets, folder, name)
        values = figures(kind, record)
        if kind == "linearity":
            values["threshold_delta_mv"] = loaded_delta(values, taps, offsets)
        results[name] = (group, values)
        if sizes[group] > 1:
            for suffix in (".rec", ".iverilog.log", ".vvp.log"):
                os.remove(os.path.join(folder, name + suffix))
    return results


def write_results(path, results):
    names = list(next(iter(results.values()))[1])
    lines = [",".join(["case", "set"] + names)]
    for case, (group, values) in results.items():
        lines.append(",".join([case, group] + [f"{values[name]:.6g}" for name in names]))
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def spread(values, worst_is_high=True):
    """Worst, mean and percentiles of one figure over a set's cases."""
    values = numpy.asarray(values, dtype=float)
    if worst_is_high:
        result = {"worst": values.max(), "mean": values.mean()}
        result.update({f"p{level}": numpy.percentile(values, level) for level in PERCENTILES})
    else:
        result = {"worst": values.min(), "mean": values.mean()}
        result.update({f"p{level}": numpy.percentile(values, level) for level in LOW_PERCENTILES})
    return result


def groups(results):
    found = {}
    for case, (group, values) in results.items():
        found.setdefault(group, []).append((case, values))
    return found


def linearity_summary(results):
    lines = []
    for group, members in groups(results).items():
        if len(members) == 1:
            case, values = members[0]
            lines += [f"### {case}", "",
                      "| code | DNL (LSB) | INL (LSB) |", "|---|---|---|"]
            for code in range(1, CODES):
                dnl = f"{values[f'dnl_{code}']:+.4f}" if code < CODES - 1 else "-"
                lines.append(f"| {code} | {dnl} | {values[f'inl_{code}']:+.4f} |")
            lines += ["", f"worst abs(DNL) {values['worst_dnl']:.4f} LSB, "
                          f"worst abs(INL) {values['worst_inl']:.4f} LSB, "
                          f"transitions within {values['threshold_delta_mv']:.4f} mV of the loaded thresholds", ""]
            continue
        lines += [f"### {group}, {len(members)} cases", "",
                  "| code | DNL mean | DNL sigma | DNL least | DNL greatest "
                  "| INL mean | INL sigma | INL least | INL greatest |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for code in range(1, CODES):
            inl = numpy.array([values[f"inl_{code}"] for _, values in members])
            if code < CODES - 1:
                dnl = numpy.array([values[f"dnl_{code}"] for _, values in members])
                dnl_text = f"{dnl.mean():+.4f} | {dnl.std(ddof=1):.4f} | {dnl.min():+.4f} | {dnl.max():+.4f}"
            else:
                dnl_text = "- | - | - | -"
            lines.append(f"| {code} | {dnl_text} | {inl.mean():+.4f} | {inl.std(ddof=1):.4f} "
                         f"| {inl.min():+.4f} | {inl.max():+.4f} |")
        lines += ["", "| figure (LSB) | worst | mean | " + " | ".join(f"{level} %" for level in PERCENTILES) + " |",
                  "|---|---|---|" + "---|" * len(PERCENTILES)]
        for figure, label in (("worst_dnl", "worst abs(DNL) of a case"), ("worst_inl", "worst abs(INL) of a case")):
            summary = spread([values[figure] for _, values in members])
            lines.append(f"| {label} | {summary['worst']:.4f} | {summary['mean']:.4f} | "
                         + " | ".join(f"{summary[f'p{level}']:.4f}" for level in PERCENTILES) + " |")
        delta = max(values["threshold_delta_mv"] for _, values in members)
        lines += ["", f"Every transition lies within {delta:.4f} mV of its loaded threshold.", ""]
    return lines


def spectrum_summary(results):
    lines = []
    for group, members in groups(results).items():
        if len(members) == 1:
            case, values = members[0]
            lines += [f"### {case}", "",
                      "| SNDR (dB) | ENOB (bits) | SFDR (dBc) | largest spur (bin) | its harmonic | signal (dBFS) |",
                      "|---|---|---|---|---|---|",
                      f"| {values['sndr_db']:.2f} | {values['enob']:.3f} | {values['sfdr_db']:.2f} "
                      f"| {values['spur_bin']} | {values['spur_harmonic']} | {values['signal_dbfs']:.2f} |", ""]
            continue
        lines += [f"### {group}, {len(members)} cases", "",
                  "| figure | worst | mean | " + " | ".join(f"{level} %" for level in LOW_PERCENTILES) + " |",
                  "|---|---|---|" + "---|" * len(LOW_PERCENTILES)]
        for figure, label, digits in (("sndr_db", "SNDR (dB)", 2), ("enob", "ENOB (bits)", 3),
                                      ("sfdr_db", "SFDR (dBc)", 2)):
            summary = spread([values[figure] for _, values in members], worst_is_high=False)
            lines.append(f"| {label} | {summary['worst']:.{digits}f} | {summary['mean']:.{digits}f} | "
                         + " | ".join(f"{summary[f'p{level}']:.{digits}f}" for level in LOW_PERCENTILES) + " |")
        lines.append("")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="model_records.py", description=__doc__.strip().splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    cases = commands.add_parser("cases")
    cases.add_argument("out")
    cases.add_argument("--threshold", action="append", default=[])
    cases.add_argument("--model", action="append", default=[])
    for kind in ("linearity", "spectrum"):
        command = commands.add_parser(kind)
        command.add_argument("cases")
        command.add_argument("folder")
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.command == "cases":
            found = [("nominal", "nominal", ideal_taps(), [0.0] * TAPS)]
            for folder in arguments.model:
                found += model_cases(folder)
            for folder in arguments.threshold:
                found += threshold_cases(folder)
            write_cases(arguments.out, found)
            print(f"{arguments.out}: {len(found)} cases")
            return 0
        results = record_all(arguments.command, read_cases(arguments.cases), arguments.folder)
        write_results(os.path.join(arguments.folder, "results.csv"), results)
        if arguments.command == "linearity":
            lines = linearity_summary(results)
        else:
            lines = spectrum_summary(results)
    except (RecordError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(arguments.folder, "summary.md"), "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
