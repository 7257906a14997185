# ============================================================================
# test_ramp_codes.py        tests of the ramp figures
# ============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ramp_codes  # noqa: E402

VDD, VRL, VRH = 1.8, 0.5, 1.3
PERIOD, STEP = 20e-9, 0.05e-9


def ideal(vin):
    return min(max(math.floor((vin - VRL) / 0.1), 0), 7)


def waveform(inputs, quantize=ideal, latency=1, t_reset=0.6e-9, t_decide=0.0, leaves=(0.0,), path=None):
    """A converter run: CLK from t = 0, reset released at 1.5 periods, one
    input level a period changing on the falling edge, D registered latency
    rising edges after its sample, T at the decision from t_decide after CLK
    rises until t_reset after CLK falls and at the reset levels 1111000 else,
    and one clock leaf for each of the given latencies."""
    per = round(PERIOD / STEP)
    count = len(inputs)
    shifts = [round(delay / STEP) for delay in leaves]
    rows = []
    for index in range((count + latency + 3) * per):
        time = index * STEP
        clk = VDD if index % per < per // 2 else 0.0
        tree = [VDD if index >= shift and (index - shift) % per < per // 2 else 0.0 for shift in shifts]
        rst_n = VDD if index > 3 * per // 2 else 0.0
        sample = min(max((index - 3 * per // 2) // per, 0), count - 1)
        vin = inputs[sample]
        shown = min((index - 2 * per) // per - latency, count - 1)
        code = quantize(inputs[shown]) if shown >= 0 else 0
        taken = (index - 2 * per) // per
        offset = index - (2 + taken) * per
        in_decision = 0 <= taken < count and round(t_decide / STEP) <= offset < per // 2 + round(t_reset / STEP)
        thermometer = [1 if in_decision and inputs[taken] > VRL + 0.1 * bit else 0 for bit in range(1, 8)]
        if not in_decision:
            thermometer = [0, 0, 0, 1, 1, 1, 1]
        rows.append([time, clk, rst_n, vin] + [VDD * ((code >> bit) & 1) for bit in range(3)] + [VDD * bit for bit in thermometer] + tree)
    names = ["time", "v(clk)", "v(rst_n)", "v(vin)", "v(d0)", "v(d1)", "v(d2)"] + [f"v(xdut.t{bit})" for bit in range(1, 8)]
    names += [f"v(xdut.xencoder.clk_leaf{number})" for number in range(1, len(leaves) + 1)]
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    if path is not None:
        path.write_text(text)
    return text


def columns_of(tmp_path, text):
    path = tmp_path / "ramp.dat"
    path.write_text(text)
    return ramp_codes.read_table(path)


def staircase(count, low=0.4537, high=1.3463):
    return [low + (high - low) * k / (count - 1) for k in range(count)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_ramp(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(91)))
    slow = ramp_codes.figures("slow", columns, "tt", VDD, VRL, VRH)
    assert slow["codes"] == 8
    assert slow["dnl_lsb"] < 0.15
    fast = ramp_codes.figures("ramp", columns, "tt", VDD, VRL, VRH)
    assert fast["error_lsb"] == 0 and fast["missing_codes"] == 0


def test_wide_code_gives_its_dnl(tmp_path):
    # code 3 spans 0.8 V to 1.0 V, twice its width, and code 4 vanishes
    def skewed(vin):
        code = ideal(vin)
        return 3 if code == 4 else code

    columns = columns_of(tmp_path, waveform(staircase(181), quantize=skewed))
    slow = ramp_codes.figures("slow", columns, "tt", VDD, VRL, VRH)
    assert slow["codes"] == 7
    assert slow["dnl_lsb"] == pytest.approx(1.0, abs=0.06)


def test_code_offset_is_an_error(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(40), quantize=lambda vin: min(ideal(vin) + 1, 7)))
    fast = ramp_codes.figures("ramp", columns, "tt", VDD, VRL, VRH)
    assert fast["error_lsb"] == 1
    assert fast["missing_codes"] == 1


def test_wrong_latency_is_seen(tmp_path):
    # a code one cycle late on a steep ramp is off by more than one LSB
    columns = columns_of(tmp_path, waveform(staircase(10, 0.45, 1.35), latency=2))
    assert ramp_codes.figures("ramp", columns, "tt", VDD, VRL, VRH)["error_lsb"] >= 1


def test_hold_margin(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(12), t_reset=0.5e-9))
    margin = ramp_codes.hold_margin(columns, VDD, ramp_codes.HOLD_NS["tt"])
    assert margin == pytest.approx(0.5 - 0.094, abs=0.03)
    slow = ramp_codes.hold_margin(columns, VDD, ramp_codes.HOLD_NS["ss"])
    assert slow == pytest.approx(0.5 - 0.214, abs=0.03)


def test_hold_counts_from_the_clock_leaf(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(12), t_reset=0.8e-9, leaves=(0.3e-9,)))
    assert ramp_codes.hold_margin(columns, VDD, 0.1) == pytest.approx(0.8 - 0.3 - 0.1, abs=0.03)
    assert ramp_codes.reset_time(columns, VDD) == pytest.approx(0.8, abs=0.03)


def test_hold_miss_is_negative(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(12), t_reset=0.4e-9, leaves=(0.6e-9,)))
    assert ramp_codes.hold_margin(columns, VDD, 0.1) == pytest.approx(0.4 - 0.6 - 0.1, abs=0.03)


def test_decision_and_reset_times(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(12), t_reset=0.5e-9, t_decide=2.0e-9))
    assert ramp_codes.decision_time(columns, VDD) == pytest.approx(2.0, abs=0.03)
    assert ramp_codes.reset_time(columns, VDD) == pytest.approx(0.5, abs=0.03)
    fast = ramp_codes.figures("ramp", columns, "tt", VDD, VRL, VRH)
    assert fast["t_decide_ns"] == pytest.approx(2.0, abs=0.03)
    assert fast["t_reset_ns"] == pytest.approx(0.5, abs=0.03)


def test_reset_edges_are_not_decisions(tmp_path):
    # the reset edges lie 10.5 ns after CLK rising, outside its half period
    columns = columns_of(tmp_path, waveform(staircase(12), t_reset=0.5e-9, t_decide=1.0e-9))
    assert ramp_codes.decision_time(columns, VDD) == pytest.approx(1.0, abs=0.03)


# ----------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_hold_takes_the_least(tmp_path, first, second):
    text = waveform(staircase(12), t_reset=first)
    late = waveform(staircase(12), t_reset=second)
    rows, other = text.splitlines(), late.splitlines()
    middle = len(rows) // 2
    columns = columns_of(tmp_path, "\n".join(rows[:middle] + other[middle:]) + "\n")
    margin = ramp_codes.hold_margin(columns, VDD, 0.0)
    assert margin == pytest.approx(0.3, abs=0.03)


@pytest.mark.parametrize("first, second", [(0.2e-9, 0.5e-9), (0.5e-9, 0.2e-9)])
def test_hold_takes_the_latest_leaf(tmp_path, first, second):
    columns = columns_of(tmp_path, waveform(staircase(12), t_reset=0.9e-9, leaves=(first, second)))
    assert ramp_codes.hold_margin(columns, VDD, 0.0) == pytest.approx(0.9 - 0.5, abs=0.03)


@pytest.mark.parametrize("first, second", [(1.0e-9, 3.0e-9), (3.0e-9, 1.0e-9)])
def test_decision_takes_the_latest(tmp_path, first, second):
    text = waveform(staircase(12), t_decide=first)
    late = waveform(staircase(12), t_decide=second)
    rows, other = text.splitlines(), late.splitlines()
    middle = len(rows) // 2
    columns = columns_of(tmp_path, "\n".join(rows[:middle] + other[middle:]) + "\n")
    assert ramp_codes.decision_time(columns, VDD) == pytest.approx(3.0, abs=0.03)
    assert ramp_codes.reset_time(columns, VDD) == pytest.approx(0.6, abs=0.03)


@pytest.mark.parametrize("narrow, wide", [(2, 5), (5, 2)])
def test_dnl_takes_the_largest(tmp_path, narrow, wide):
    # one code loses a fifth of its width, another gains two fifths
    def uneven(vin):
        code = ideal(vin)
        edge = VRL + 0.1 * narrow
        if code == narrow and vin < edge + 0.02:
            return narrow - 1
        edge = VRL + 0.1 * (wide + 1)
        if code == wide + 1 and vin < edge + 0.04:
            return wide
        return code

    columns = columns_of(tmp_path, waveform(staircase(226), quantize=uneven))
    assert ramp_codes.figures("slow", columns, "tt", VDD, VRL, VRH)["dnl_lsb"] == pytest.approx(0.4, abs=0.06)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_error_takes_the_largest(tmp_path, order):
    inputs = staircase(20)
    half = len(inputs) // 2

    def faulty(vin):
        shift = order[0] if vin < inputs[half] else order[1]
        return min(ideal(vin) + shift, 7)

    columns = columns_of(tmp_path, waveform(inputs, quantize=faulty))
    assert ramp_codes.figures("ramp", columns, "tt", VDD, VRL, VRH)["error_lsb"] == 2


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    environ = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VRL": "0.5", "SIGNOFF_VRH": "1.3"}
    assert ramp_codes.main(["ramp_codes", "ramp", str(tmp_path / "none.dat")], environ) == 1


def test_garbled_line_fails(tmp_path):
    text = waveform(staircase(12)).splitlines()
    text[40] = text[40].replace("e", "x", 1)
    with pytest.raises(ramp_codes.RampError, match="not numeric"):
        columns_of(tmp_path, "\n".join(text) + "\n")


def test_short_line_fails(tmp_path):
    text = waveform(staircase(12)).splitlines()
    text[40] = " ".join(text[40].split()[:-1])
    with pytest.raises(ramp_codes.RampError, match="values"):
        columns_of(tmp_path, "\n".join(text) + "\n")


def test_missing_column_fails(tmp_path):
    text = waveform(staircase(12)).replace("v(d2)", "v(dx)")
    with pytest.raises(ramp_codes.RampError, match="no d2"):
        ramp_codes.figures("ramp", columns_of(tmp_path, text), "tt", VDD, VRL, VRH)


def test_unknown_corner_fails():
    environ = {"SIGNOFF_PROCESS": "nokit", "SIGNOFF_VDD": "1.8", "SIGNOFF_VRL": "0.5", "SIGNOFF_VRH": "1.3"}
    with pytest.raises(ramp_codes.RampError, match="process"):
        ramp_codes.corner_settings(environ)


def test_missing_setting_fails():
    with pytest.raises(ramp_codes.RampError, match="SIGNOFF_VRH"):
        ramp_codes.corner_settings({"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VRL": "0.5"})


def test_no_reset_release_fails(tmp_path):
    text = waveform(staircase(12)).splitlines()
    rows = [text[0]] + [" ".join(words[:2] + ["0"] + words[3:]) for words in (line.split() for line in text[1:])]
    with pytest.raises(ramp_codes.RampError, match="RST_N"):
        ramp_codes.figures("ramp", columns_of(tmp_path, "\n".join(rows) + "\n"), "tt", VDD, VRL, VRH)


def test_no_slice_edge_fails(tmp_path):
    text = waveform(staircase(12)).splitlines()
    rows = [text[0]] + [" ".join(words[:7] + ["0"] * 7 + words[14:]) for words in (line.split() for line in text[1:])]
    columns = columns_of(tmp_path, "\n".join(rows) + "\n")
    with pytest.raises(ramp_codes.RampError, match="no slice output"):
        ramp_codes.decision_time(columns, VDD)
    with pytest.raises(ramp_codes.RampError, match="no slice output"):
        ramp_codes.reset_time(columns, VDD)


def test_missing_leaf_fails(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(12), leaves=()))
    with pytest.raises(ramp_codes.RampError, match="clock leaf"):
        ramp_codes.hold_margin(columns, VDD, 0.1)


def test_stuck_leaf_fails(tmp_path):
    text = waveform(staircase(12)).splitlines()
    rows = [text[0]] + [" ".join(line.split()[:-1] + ["0"]) for line in text[1:]]
    columns = columns_of(tmp_path, "\n".join(rows) + "\n")
    with pytest.raises(ramp_codes.RampError, match="clk_leaf1 has no falling edge"):
        ramp_codes.hold_margin(columns, VDD, 0.1)


def test_listing_shows_each_conversion(tmp_path):
    columns = columns_of(tmp_path, waveform(staircase(12)))
    lines = ramp_codes.listing(columns, VDD, VRL, VRH).splitlines()
    assert len(lines) == 1 + len(ramp_codes.conversions(columns, VDD, VRL, VRH))
    assert lines[1].split()[2] == lines[1].split()[3] == "0"
    assert lines[-1].split()[2] == "7"
