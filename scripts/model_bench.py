#!/usr/bin/env python3
# ============================================================================
# model_bench.py        model parameters from transistor runs, then checks
# ============================================================================
"""Command benches of the real-number model.

Usage: model_bench.py model|ladder

Both modes run where signoff starts a command bench (the project's root),
with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VRL
and SIGNOFF_VRH set. model loads the ladder taps and slice offsets of the
drawn array and the core's sampling delays into the model, and compares
the model's thresholds and its flips on fast ramps with the core's. ladder
loads the taps alone and runs a code-density test.
"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_records  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAPS = 7
CODES = 8

SEARCH = "threshold_search.sp"
ARRAY_DECK = "benches/array.sp"
CORE_DECK = "benches/threshold.sp"
APERTURE_DECK = "benches/aperture.sp"
MODEL_SOURCES = ["rtl/atrex_model.sv", "rtl/atrex_encoder.sv"]

# No mismatch here, so the first bracket is narrowed to +-8 mV in 4
# halvings (1 mV), and the search's wide retry still catches a result at
# the bracket's edge.
SEARCH_SETTINGS = {"search_window": 0.008, "search_halvings": 4, "search_repeat": 0}

# The model samples at the mean of the rising and falling ramps that start
# one LSB from the threshold, so the full-scale ramps are left out here.
APERTURE_SETTINGS = {"aperture_full": 0}
APERTURE_FIGURES = ["delay_p_rise_ns", "delay_p_fall_ns", "delay_n_rise_ns", "delay_n_fall_ns",
                    "threshold_p_mv", "threshold_n_mv", "search_ok"]
CROSSINGS = ["p_rise", "p_fall", "n_rise", "n_fall"]
RAMP_SLOPE = 0.063

# ngspice processes of one bench at a time
WIDTH = 2

RAMP_SAMPLES = 4000
SEARCH_HALVINGS = 12

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner_settings(environ):
    try:
        settings = {name: environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist")}
        for name in ("vdd", "vrl", "vrh"):
            settings[name] = float(environ[f"SIGNOFF_{name.upper()}"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    except ValueError:
        raise BenchError("a corner setting is not a number") from None
    if not settings["vrh"] > settings["vrl"]:
        raise BenchError("VRH is not above VRL")
    settings["kit"] = os.path.join(environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return settings


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def subcircuit_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, dropped, search, top=True):
    """Lines of a deck with its includes expanded, without its title line,
    its .end and the subcircuits named in dropped. The search file's
    include becomes the lines of search."""
    lines = read(path).splitlines()
    if top:
        lines = lines[1:]
    result = []
    skipping = False
    for line in lines:
        if skipping:
            skipping = not ENDS.match(line)
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in dropped:
            skipping = True
            continue
        if END.match(line):
            continue
        include = INCLUDE.match(line)
        if include:
            name = include.group(1)
            if os.path.basename(name) == SEARCH:
                result += search
            else:
                result += expand(os.path.join(os.path.dirname(path), name), dropped, search, False)
            continue
        result.append(line)
    if skipping:
        raise BenchError(f"{path}: a subcircuit has no .ends")
    return result


def kit_cells(text, names):
    """The kit's subcircuits of the given names, in the order asked."""
    found = {}
    current = None
    for line in text.splitlines():
        subckt = SUBCKT.match(line)
        if subckt:
            current = subckt.group(1)
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if ENDS.match(line):
                current = None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the kit holds no cell {', '.join(missing)}")
    return [line for name in names for line in found[name]]


def compose(title, settings, deck, search, control=()):
    """A whole deck: title, corner header, signoff's cells, the kit cells
    that the body uses, control lines to run first, and the body of a
    project deck."""
    netlist = read(settings["netlist"])
    body = expand(os.path.join(ROOT, deck), subcircuit_names(netlist), search)
    names = sorted({name for line in body if not line.lstrip().startswith("*")
                    for name in KIT_CELL.findall(line)})
    cells = kit_cells(read(settings["kit"]), names) if names else []
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    return "\n".join(lines + cells + list(control) + body + [".end", ""])


def tap_control():
    lines = [".control", "set num_threads=1",
             "save " + " ".join(f"v(xdut.tap{tap})" for tap in range(1, TAPS + 1)), "op"]
    lines += [f"let tap_t{tap}_v = v(xdut.tap{tap})" for tap in range(1, TAPS + 1)]
    lines += ["print " + " ".join(f"tap_t{tap}_v" for tap in range(1, TAPS + 1)), ".endc"]
    return lines


def settings_control(settings):
    return [".control"] + [f"set {name} = {value}" for name, value in settings.items()] + [".endc"]


def search_control():
    return settings_control(SEARCH_SETTINGS) + [f".include {os.path.join(ROOT, 'benches', SEARCH)}"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def start(command, folder, log):
    stream = open(os.path.join(folder, log), "w")
    try:
        return subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT), stream, log
    except OSError as error:
        stream.close()
        raise BenchError(f"cannot start {command[0]}: {error.strerror}") from None


def finish(run, folder):
    """The text of a finished run's log; a failed run raises."""
    process, stream, log = run
    status = process.wait()
    stream.close()
    text = read(os.path.join(folder, log))
    if status != 0:
        raise BenchError(f"{process.args[0]} exited with status {status}, see {log}")
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            raise BenchError(f"{log}: {line.strip()}")
    return text


def stop(runs):
    for process, stream, _ in runs:
        if process.poll() is None:
            process.kill()
            process.wait()
        stream.close()


def run_all(folder, commands, width=WIDTH):
    """Logs of named runs, at most width of them at a time, in the order
    given; the first failure stops the others."""
    waiting = list(commands.items())
    running = []
    logs = {}
    try:
        while waiting or running:
            while waiting and len(running) < width:
                name, command = waiting.pop(0)
                running.append((name, start(command, folder, f"{name}.log")))
            name, run = running.pop(0)
            logs[name] = finish(run, folder)
    except BenchError:
        stop([run for _, run in running])
        raise
    return logs


def write_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    return ["ngspice", "-b", path]


def ngspice(folder, name, text):
    return start(write_deck(folder, name, text), folder, f"{name}.log")


def icarus(folder, name, top, parameters, plusargs=()):
    """Compile and run one testbench with its parameters, and return its log."""
    image = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    command += [os.path.join(ROOT, source) for source in [f"tb/{top}.sv"] + MODEL_SOURCES]
    with open(os.path.join(folder, f"{name}.cmd"), "w") as stream:
        stream.write(" ".join(command) + "\n")
    finish(start(command, folder, f"{name}_compile.log"), folder)
    return finish(start(["vvp", "-n", image, *plusargs], folder, f"{name}.log"), folder)


def figures(text, wanted, source):
    """Values of the wanted names among the "name = number" lines."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: unreadable figure in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: figure is not finite in '{line.strip()}'")
        found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return [found[name] for name in wanted]


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def tap_fractions(taps, vrl, vrh):
    return [(tap - vrl) / (vrh - vrl) for tap in taps]


def search_thresholds(errors_mv, vrl, vrh):
    """Thresholds (V) from a search's errors against the ideal taps (mV)."""
    lsb = (vrh - vrl) / CODES
    return [vrl + tap * lsb + error / 1e3 for tap, error in enumerate(errors_mv, start=1)]


def slice_offsets(levels, taps):
    """Input-referred offset of each slice (V): threshold less its tap."""
    return [level - tap for level, tap in zip(levels, taps, strict=True)]


def worst_delta_mv(model, core):
    return max(abs(a - b) for a, b in zip(model, core, strict=True)) * 1e3


def density(counts, start, stop, vrl, vrh):
    """Largest |DNL| of codes 1 to 6 and largest |INL| of the seven
    transitions, in LSB of the ideal ladder, from a ramp's code counts."""
    if len(counts) != CODES:
        raise BenchError(f"{len(counts)} code counts in place of {CODES}")
    if counts[0] == 0 or counts[-1] == 0:
        raise BenchError("the ramp does not span the first and last transitions")
    step = (stop - start) / sum(counts)
    lsb = (vrh - vrl) / CODES
    transitions = []
    below = 0
    for code in range(1, CODES):
        below += counts[code - 1]
        transitions.append(start + below * step)
    dnl = max(abs(counts[code] * step / lsb - 1) for code in range(1, CODES - 1))
    inl = max(abs((level - vrl) / lsb - tap) for tap, level in enumerate(transitions, start=1))
    return dnl, inl


def aperture_results(text, vrl, vrh):
    """The core's four ramp delays (ns) and its static thresholds of taps 1
    and 7 (V) from the aperture deck's log."""
    values = figures(text, APERTURE_FIGURES, "aperture.log")
    if values[-1] != 1:
        raise BenchError("aperture.log: a search ended at its bracket's edge or on an undecided latch (search_ok = 0)")
    lsb = (vrh - vrl) / CODES
    levels = [vrl + lsb + values[4] / 1e3, vrl + 7 * lsb + values[5] / 1e3]
    return values[:4], levels


def sample_delays(delays):
    """T_SAMPLE_P and T_SAMPLE_N (ns), each the mean of its slice's rising
    and falling ramps, from the aperture figures in the order of
    APERTURE_FIGURES."""
    p_rise, p_fall, n_rise, n_fall = delays[:4]
    samples = ((p_rise + p_fall) / 2, (n_rise + n_fall) / 2)
    if min(samples) < 0:
        raise BenchError(f"a sampling delay before CLK rising ({samples[0]:.4f} ns, {samples[1]:.4f} ns), "
                         "which the model does not take")
    return samples


def worst_crossing_ps(model, core):
    """Largest |model - core| flip time of the ramps (ns in, ps out)."""
    return max(abs(a - b) for a, b in zip(model, core, strict=True)) * 1e3


def model_parameters(settings, fractions, offsets, samples=None):
    parameters = {"SUPPLY": settings["vdd"], "LOW_REF": settings["vrl"], "HIGH_REF": settings["vrh"]}
    for tap in range(1, TAPS + 1):
        parameters[f"TAP_{tap}"] = fractions[tap - 1]
        parameters[f"OFFSET_{tap}"] = offsets[tap - 1]
    if samples is not None:
        parameters["T_SAMPLE_P"], parameters["T_SAMPLE_N"] = samples
    return parameters


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def ladder_taps(settings):
    folder = settings["dir"]
    text = compose("Atrex ladder taps of the drawn array", settings, ARRAY_DECK, tap_control())
    log = finish(ngspice(folder, "taps", text), folder)
    return figures(log, [f"tap_t{tap}_v" for tap in range(1, TAPS + 1)], "taps.log")


def model_bench(settings):
    folder = settings["dir"]
    errors = [f"error_t{tap}_mv" for tap in range(1, TAPS + 1)]

    # ladder, then the array's and the core's searches and the core's ramps
    taps = ladder_taps(settings)
    decks = {"core": compose("Atrex core thresholds", settings, CORE_DECK, search_control()),
             "array": compose("Atrex array thresholds, bench bias and clocks", settings, ARRAY_DECK,
                              search_control()),
             "aperture": compose("Atrex core sampling instants", settings, APERTURE_DECK, [],
                                 settings_control(APERTURE_SETTINGS))}
    logs = run_all(folder, {name: write_deck(folder, name, text) for name, text in decks.items()})
    vrl, vrh = settings["vrl"], settings["vrh"]
    array_levels = search_thresholds(figures(logs["array"], errors, "array.log"), vrl, vrh)
    core_levels = search_thresholds(figures(logs["core"], errors, "core.log"), vrl, vrh)
    core_crossings, ramp_levels = aperture_results(logs["aperture"], vrl, vrh)
    samples = sample_delays(core_crossings)

    # model
    fractions = tap_fractions(taps, vrl, vrh)
    offsets = slice_offsets(array_levels, taps)
    parameters = model_parameters(settings, fractions, offsets, samples)
    parameters.update({"HALVINGS": SEARCH_HALVINGS, "RAMPS": 1, "RAMP_SLOPE": RAMP_SLOPE,
                       "LEVEL_1": ramp_levels[0], "LEVEL_7": ramp_levels[1]})
    log = icarus(folder, "search", "atrex_model_search", parameters)
    model = figures(log, [f"model_t{tap}_v" for tap in range(1, TAPS + 1)], "search.log")
    model_crossings = figures(log, [f"model_cross_{name}_ns" for name in CROSSINGS], "search.log")

    lines = [f"threshold_delta_mv = {worst_delta_mv(model, core_levels):.3f}",
             f"crossing_delta_ps = {worst_crossing_ps(model_crossings, core_crossings):.1f}",
             f"t_sample_p_ns = {samples[0]:.4f}",
             f"t_sample_n_ns = {samples[1]:.4f}"]
    for name, model_time, core_time in zip(CROSSINGS, model_crossings, core_crossings):
        lines += [f"model_cross_{name}_ns = {model_time:.4f}", f"core_cross_{name}_ns = {core_time:.4f}"]
    for tap in range(TAPS):
        lines += [f"tap_t{tap + 1}_v = {taps[tap]:.6f}",
                  f"offset_t{tap + 1}_mv = {offsets[tap] * 1e3:.3f}",
                  f"model_t{tap + 1}_v = {model[tap]:.6f}",
                  f"core_t{tap + 1}_v = {core_levels[tap]:.6f}"]
    return lines


def ramp_counts(folder, fractions, vrl, vrh, vdd):
    """Codes of a slow ramp through the model, counted, from the records testbench."""
    parameters = {"VDD_V": vdd, "VRL_V": vrl, "VRH_V": vrh}
    for tap in range(1, TAPS + 1):
        parameters[f"TAP_{tap}"] = fractions[tap - 1]
        parameters[f"OFFSET_{tap}"] = 0.0
    record = os.path.join(folder, "density.rec")
    plusargs = ["+record=ramp", f"+out={record}", f"+samples={RAMP_SAMPLES}",
                f"+start={vrl!r}", f"+stop={vrh!r}"]
    icarus(folder, "density", "atrex_model_records_tb", parameters, plusargs)
    try:
        _, _, codes = model_records.read_record(record)
    except model_records.RecordError as error:
        raise BenchError(str(error)) from None
    return [int((codes == code).sum()) for code in range(CODES)]


def ladder_bench(settings):
    taps = ladder_taps(settings)
    vrl, vrh = settings["vrl"], settings["vrh"]
    counts = ramp_counts(settings["dir"], tap_fractions(taps, vrl, vrh), vrl, vrh, settings["vdd"])
    if sum(counts) != RAMP_SAMPLES:
        raise BenchError(f"density.rec counts {sum(counts)} samples of {RAMP_SAMPLES}")
    dnl, inl = density(counts, vrl, vrh, vrl, vrh)
    lines = [f"ladder_dnl_lsb = {dnl:.4f}", f"ladder_inl_lsb = {inl:.4f}"]
    lines += [f"tap_t{tap}_v = {level:.6f}" for tap, level in enumerate(taps, start=1)]
    return lines


def main(argv):
    benches = {"model": model_bench, "ladder": ladder_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines = benches[argv[1]](corner_settings(os.environ))
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
