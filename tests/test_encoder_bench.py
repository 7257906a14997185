# ============================================================================
# test_encoder_bench.py        tests of the encoder bench's summary reader
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import encoder_bench  # noqa: E402


def transcript(**changes):
    values = dict(encoder_bench.LEAST_CHECKS)
    values.update(mismatches=0, unknown_outputs=0)
    values.update(changes)
    lines = ["error at 12.000 ns: encoder input 0000001 gives 000, expected 001"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    lines.append("tb/atrex_encoder_tb.sv:380: $finish called at 42520000 (1ps)")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_are_read():
    found = encoder_bench.summary(transcript(mismatches=3, unknown_outputs=5))
    assert found["mismatches"] == 3
    assert found["unknown_outputs"] == 5


def test_more_checks_than_the_least_pass():
    found = encoder_bench.summary(transcript(sine_checks=1008))
    assert found["sine_checks"] == 1008


# ----------------------------------------------------------------------------
# Short, missing or garbled output fails
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(encoder_bench.LEAST_CHECKS))
def test_short_count_fails(name):
    with pytest.raises(encoder_bench.BenchError, match="too few checks"):
        encoder_bench.summary(transcript(**{name: encoder_bench.LEAST_CHECKS[name] - 1}))


@pytest.mark.parametrize("name", ["mismatches", "unknown_outputs", "encoder_checks"])
def test_missing_line_fails(name):
    with pytest.raises(encoder_bench.BenchError, match="printed no"):
        encoder_bench.summary(transcript(**{name: None}))


def test_empty_output_fails():
    with pytest.raises(encoder_bench.BenchError):
        encoder_bench.summary("")


def test_garbled_value_fails():
    text = transcript().replace("mismatches = 0", "mismatches = x")
    with pytest.raises(encoder_bench.BenchError, match="mismatches"):
        encoder_bench.summary(text)


def test_repeated_line_fails():
    with pytest.raises(encoder_bench.BenchError, match="twice"):
        encoder_bench.summary(transcript() + "mismatches = 0\n")
