# ============================================================================
# test_powerdown_codes.py        tests of the power-down figures
# ============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import powerdown_codes  # noqa: E402
from ramp_codes import RampError  # noqa: E402

VDD, VRL, VRH = 1.8, 0.5, 1.3
PERIOD, STEP = 20e-9, 0.25e-9
RELEASE, CLOCK_START, PD_FALL, STOP = 25e-9, 300e-9, 345e-9, 1040e-9
LOW, HIGH = 0.55, 1.25
AWAKE = 20
ENVIRON = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VRL": "0.5", "SIGNOFF_VRH": "1.3"}


def ideal(vin):
    return min(max(math.floor((vin - VRL) / 0.1), 0), 7)


def asleep(sample, vin):
    return ideal(vin) if sample >= AWAKE else 0


def idle_current(time):
    return 0.42e-6 if time < CLOCK_START else 400e-6


def waveform(code=asleep, current=idle_current, pd_fall=PD_FALL, stop=STOP, levels=None):
    """A power-down run: RST_N released at 25 ns with PD high and CLK low,
    CLK running from 300 ns, PD falling once, VIN alternating between 0.55 V
    and 1.25 V from sample 0 on, and D showing code(sample, vin) from the
    rising edge after each sample. levels(sample, bit, volts) may move an
    output bit's level."""
    rows = []
    for index in range(round(stop / STEP) + 1):
        time = index * STEP
        running = time >= CLOCK_START
        phase = (time - CLOCK_START) % PERIOD if running else 0.0
        cycle = math.floor((time - CLOCK_START) / PERIOD) if running else -1
        clk = VDD if running and phase < PERIOD / 2 else 0.0
        pd = VDD if pd_fall is None or time < pd_fall else 0.0
        rst_n = VDD if time > RELEASE else 0.0
        step = math.floor((time - CLOCK_START - PERIOD / 2 - 2e-9) / PERIOD) + 1 if running else 0
        vin = HIGH if max(step, 0) % 2 else LOW
        sample = cycle - 1
        value = code(sample, LOW if sample % 2 == 0 else HIGH) if sample >= 0 else 0
        bits = [VDD * ((value >> bit) & 1) for bit in range(3)]
        if levels is not None and sample >= 0:
            bits = [levels(sample, bit, volts) for bit, volts in enumerate(bits)]
        rows.append([time, clk, rst_n, pd, vin] + bits + [current(time)])
    names = ["time", "v(clk)", "v(rst_n)", "v(pd)", "v(vin)", "v(d0)", "v(d1)", "v(d2)", "supply_current"]
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"


def columns_of(tmp_path, text):
    path = tmp_path / "powerdown.dat"
    path.write_text(text)
    return powerdown_codes.read_table(path)


def figures_of(tmp_path, text):
    return powerdown_codes.figures(columns_of(tmp_path, text), VDD, VRL, VRH)


def wake_after(sample):
    """Expected wake time when the conversion of sample is the first good one."""
    return (CLOCK_START + (sample + 1) * PERIOD - PD_FALL) * 1e6


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_wake_up(tmp_path):
    result = figures_of(tmp_path, waveform())
    assert result["pd_supply_current_ua"] == pytest.approx(0.42, rel=1e-3)
    assert result["wake_time_us"] == pytest.approx(wake_after(AWAKE), abs=1e-3)
    assert result["wake_wrong_codes"] == 0
    assert result["wake_unknown_outputs"] == 0


@pytest.mark.parametrize("awake, good", [(AWAKE + 1, AWAKE), (AWAKE + 2, AWAKE + 2)])
def test_held_codes_are_not_wrong_codes(tmp_path, awake, good):
    # a held 000 is right for a 0.55 V sample, so a wake-up on a 1.25 V
    # sample is read one conversion early
    def late(sample, vin):
        return ideal(vin) if sample >= awake else 0

    result = figures_of(tmp_path, waveform(code=late))
    assert result["wake_time_us"] == pytest.approx(wake_after(good), abs=1e-3)
    assert result["wake_wrong_codes"] == 0


def test_early_release_reads_code_7(tmp_path):
    # tails still off, so T reads 1111000 for three samples after the release
    def early(sample, vin):
        if 4 <= sample < 7:
            return 7
        return ideal(vin) if sample >= 4 else 0

    result = figures_of(tmp_path, waveform(code=early))
    assert result["wake_wrong_codes"] == 2
    assert result["wake_time_us"] == pytest.approx(wake_after(7), abs=1e-3)


def test_one_lsb_is_within_bounds(tmp_path):
    def near(sample, vin):
        return (1 if vin < 1 else 6) if sample >= AWAKE else 0

    result = figures_of(tmp_path, waveform(code=near))
    assert result["wake_wrong_codes"] == 0
    assert result["wake_time_us"] == pytest.approx(wake_after(AWAKE), abs=1e-3)


def test_two_lsb_is_wrong(tmp_path):
    def far(sample, vin):
        return (2 if vin < 1 else 7) if sample >= AWAKE else 0

    with pytest.raises(powerdown_codes.PowerdownError, match="within 1 LSB"):
        figures_of(tmp_path, waveform(code=far))
    found = powerdown_codes.conversions(columns_of(tmp_path, waveform(code=far)), VDD, VRL, VRH)
    assert powerdown_codes.wrong_codes(found) == 8


def test_unknown_bits_are_counted(tmp_path):
    def middle(sample, bit, volts):
        return VDD / 2 if bit == 1 and sample in (AWAKE + 4, AWAKE + 6) else volts

    result = figures_of(tmp_path, waveform(levels=middle))
    assert result["wake_unknown_outputs"] == 2


def test_valid_levels_are_not_unknown(tmp_path):
    def weak(sample, bit, volts):
        return 0.25 * VDD if volts == 0 else 0.75 * VDD

    assert figures_of(tmp_path, waveform(levels=weak))["wake_unknown_outputs"] == 0


def test_current_window_ignores_the_reset_and_the_clock(tmp_path):
    def spiky(time):
        if time < 100e-9:
            return 50e-6
        return 0.42e-6 if time < CLOCK_START - 10e-9 else 400e-6

    assert figures_of(tmp_path, waveform(current=spiky))["pd_supply_current_ua"] == pytest.approx(0.42, rel=1e-3)


def test_current_keeps_its_sign(tmp_path):
    result = figures_of(tmp_path, waveform(current=lambda time: -idle_current(time)))
    assert result["pd_supply_current_ua"] == pytest.approx(-0.42, rel=1e-3)


def test_drifting_current_fails(tmp_path):
    def drifting(time):
        return 1e-6 * (1 + (time - 180e-9) / 50e-9) if time < CLOCK_START else 400e-6

    with pytest.raises(powerdown_codes.PowerdownError, match="moves"):
        figures_of(tmp_path, waveform(current=drifting))


# ----------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(22, 27), (27, 22)])
def test_wake_waits_for_the_last_bad_code(tmp_path, first, second):
    def faulty(sample, vin):
        if sample in (first, second):
            return 7 - ideal(vin)
        return asleep(sample, vin)

    result = figures_of(tmp_path, waveform(code=faulty))
    assert result["wake_time_us"] == pytest.approx(wake_after(28), abs=1e-3)
    assert result["wake_wrong_codes"] == 1


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert powerdown_codes.main(["powerdown_codes", str(tmp_path / "none.dat")], ENVIRON) == 1


def test_missing_setting_fails(tmp_path):
    path = tmp_path / "powerdown.dat"
    path.write_text(waveform())
    assert powerdown_codes.main(["powerdown_codes", str(path)], {"SIGNOFF_VDD": "1.8"}) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "powerdown.dat"
    path.write_text(waveform())
    assert powerdown_codes.main(["powerdown_codes", str(path)], ENVIRON) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) >= {"pd_supply_current_ua", "wake_time_us", "wake_wrong_codes", "wake_unknown_outputs"}


def test_garbled_line_fails(tmp_path):
    text = waveform().splitlines()
    text[400] = text[400].replace("e", "x", 1)
    with pytest.raises(RampError, match="not numeric"):
        columns_of(tmp_path, "\n".join(text) + "\n")


def test_missing_column_fails(tmp_path):
    text = waveform().replace("supply_current", "supply")
    with pytest.raises(RampError, match="no supply_current"):
        figures_of(tmp_path, text)


def test_pd_that_never_falls_fails(tmp_path):
    with pytest.raises(powerdown_codes.PowerdownError, match="PD falls 0 times"):
        figures_of(tmp_path, waveform(pd_fall=None))


def test_pd_low_at_the_start_fails(tmp_path):
    with pytest.raises(powerdown_codes.PowerdownError, match="PD is low"):
        figures_of(tmp_path, waveform(pd_fall=0.0))


def test_pd_falling_before_the_clock_fails(tmp_path):
    with pytest.raises(powerdown_codes.PowerdownError, match="while CLK runs"):
        figures_of(tmp_path, waveform(pd_fall=250e-9))


def test_short_run_after_wake_fails(tmp_path):
    with pytest.raises(powerdown_codes.PowerdownError, match="not 8"):
        figures_of(tmp_path, waveform(stop=CLOCK_START + (AWAKE + 8) * PERIOD))


def test_converter_that_never_wakes_fails(tmp_path):
    with pytest.raises(powerdown_codes.PowerdownError, match="within 1 LSB"):
        figures_of(tmp_path, waveform(code=lambda sample, vin: 0))


def test_listing_shows_each_conversion(tmp_path):
    columns = columns_of(tmp_path, waveform())
    lines = powerdown_codes.listing(columns, VDD, VRL, VRH).splitlines()
    assert len(lines) == 1 + len(powerdown_codes.conversions(columns, VDD, VRL, VRH))
    assert lines[-1].split()[2] == lines[-1].split()[3]
