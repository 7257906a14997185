#!/usr/bin/env python3
# ============================================================================
# encoder_bench.py        encoder testbench run in Icarus
# ============================================================================
"""Compile and run the encoder testbench and print its figures.

Usage: encoder_bench.py

Works in $SIGNOFF_DIR, or in a new temporary folder when it is not set.
"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tb/atrex_encoder_tb.sv", "rtl/atrex_model.sv", "rtl/atrex_encoder.sv"]

# Checks that the testbench must have made, so that a short run never
# reports zero failures
LEAST_CHECKS = {
    "encoder_checks": 256,
    "ramp_checks":    1100,
    "sine_checks":    1000,
    "reset_checks":   21,
    "pd_checks":      962,
    "known_checks":   3354,
}
FIGURES = ("mismatches", "unknown_outputs")

LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with exit code {result.returncode}:\n{text[-2000:]}")
    return text


def summary(text):
    """name -> value of the testbench's summary lines."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise BenchError(f"the testbench printed {name} twice")
        found[name] = value
    missing = [name for name in (*LEAST_CHECKS, *FIGURES) if name not in found]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    short = [f"{name} {found[name]} < {least}" for name, least in LEAST_CHECKS.items() if found[name] < least]
    if short:
        raise BenchError(f"too few checks: {', '.join(short)}")
    negative = [name for name in FIGURES if found[name] < 0]
    if negative:
        raise BenchError(f"negative count: {', '.join(negative)}")
    return found


def bench(folder):
    image = os.path.join(folder, "atrex_encoder_tb.vvp")
    run(["iverilog", "-g2012", "-o", image, *SOURCES], os.path.join(folder, "iverilog.log"))
    text = run(["vvp", "-n", image], os.path.join(folder, "vvp.log"))
    return text, summary(text)


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            os.makedirs(os.environ["SIGNOFF_DIR"], exist_ok=True)
            text, found = bench(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="encoder_bench_") as folder:
                text, found = bench(folder)
    except (BenchError, OSError) as error:
        print(f"encoder_bench: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("error at"):
            print(line)
    for name in (*LEAST_CHECKS, *FIGURES):
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
