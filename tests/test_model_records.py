# ============================================================================
# test_model_records.py        tests of the model's linearity and spectrum
# ============================================================================

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_records  # noqa: E402

VRL, VRH, LSB = model_records.VRL, model_records.VRH, model_records.LSB


def quantize(levels, thresholds):
    return numpy.array([numpy.count_nonzero(level > numpy.asarray(thresholds)) for level in levels])


def ramp(samples=8192):
    start, stop = VRL - LSB / 2, VRH + LSB / 2
    return start + (stop - start) * (numpy.arange(samples) + 0.5) / samples


def sine(samples, cycles, peak, center=0.0, phase=0.1):
    return center + peak * numpy.sin(2 * numpy.pi * cycles * numpy.arange(samples) / samples + phase)


def write_record(path, kind, levels, codes, cycles=None, end=True):
    lines = [f"# record {kind}", f"# samples {len(levels)}", f"# vrl {VRL:.9f}", f"# vrh {VRH:.9f}"]
    if cycles is not None:
        lines.append(f"# cycles {cycles}")
    lines += [f"{level:.9f} {code:03b}" for level, code in zip(levels, codes)]
    if end:
        lines.append("# end")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Linearity, known answers
# ----------------------------------------------------------------------------

def test_ideal_quantizer_has_no_dnl_or_inl():
    levels = ramp()
    dnl, inl = model_records.code_density(levels, quantize(levels, model_records.ideal_taps()), VRL, VRH)
    assert len(dnl) == 6 and len(inl) == 7
    assert numpy.max(numpy.abs(dnl)) < 2e-3
    assert numpy.max(numpy.abs(inl)) < 2e-3


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_moved_threshold_shows_on_both_neighbours(shift):
    levels = ramp()
    thresholds = model_records.ideal_taps()
    thresholds[2] += shift * LSB
    dnl, inl = model_records.code_density(levels, quantize(levels, thresholds), VRL, VRH)
    assert dnl[1] == pytest.approx(shift, abs=2e-3)
    assert dnl[2] == pytest.approx(-shift, abs=2e-3)
    assert inl[2] == pytest.approx(shift, abs=2e-3)
    others = [0, 3, 4, 5]
    assert numpy.max(numpy.abs(dnl[others])) < 2e-3
    assert numpy.max(numpy.abs(numpy.delete(inl, 2))) < 2e-3


def test_gain_error_counts_against_the_ideal_lsb():
    levels = ramp()
    thresholds = [VRL + 1.1 * LSB * tap for tap in range(1, 8)]
    dnl, inl = model_records.code_density(levels, quantize(levels, thresholds), VRL, VRH)
    assert dnl == pytest.approx([0.1] * 6, abs=2e-3)
    assert inl == pytest.approx([0.1 * tap for tap in range(1, 8)], abs=2e-3)


def test_ramp_that_misses_a_transition_fails():
    levels = ramp()[:4000]
    with pytest.raises(model_records.RecordError, match="span"):
        model_records.code_density(levels, quantize(levels, model_records.ideal_taps()), VRL, VRH)


def test_uneven_ramp_fails():
    levels = ramp()
    levels[100] += 1e-4
    with pytest.raises(model_records.RecordError, match="even"):
        model_records.code_density(levels, quantize(levels, model_records.ideal_taps()), VRL, VRH)


# ----------------------------------------------------------------------------
# Spectrum, known answers
# ----------------------------------------------------------------------------

# A 3-bit quantizer's fundamental lies 0.4 dB below its input
@pytest.mark.parametrize("bits, level_db", [(3, 0.5), (8, 0.05)])
def test_ideal_quantizer_sndr(bits, level_db):
    codes_count = 2 ** bits
    levels = sine(8192, 4093, 0.995 * codes_count / 2, center=codes_count / 2)
    codes = numpy.clip(numpy.floor(levels), 0, codes_count - 1)
    result = model_records.spectrum(codes, 4093, codes_count)
    assert result["sndr_db"] == pytest.approx(6.02 * bits + 1.76, abs=0.5)
    assert result["enob"] == pytest.approx(bits, abs=0.1)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.995), abs=level_db)


def test_single_spur_sets_sfdr_and_sndr():
    samples, cycles = 8192, 1001
    spur = (3 * cycles) % samples
    values = sine(samples, cycles, 2.0) + sine(samples, spur, 0.02, phase=0.7)
    result = model_records.spectrum(values, cycles)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["spur_bin"] == spur
    assert result["spur_harmonic"] == 3
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(2.0 / 4.0), abs=0.01)


def test_larger_of_two_spurs_sets_sfdr():
    samples, cycles = 8192, 1001
    for low, high in ((5, 17), (17, 5)):
        values = sine(samples, cycles, 2.0) + sine(samples, low, 0.002) + sine(samples, high, 0.02)
        result = model_records.spectrum(values, cycles)
        assert result["spur_bin"] == high
        assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)


def test_record_that_is_not_coherent_fails():
    values = sine(8192, 4092, 2.0)
    with pytest.raises(model_records.RecordError, match="coherent"):
        model_records.spectrum(values, 4092)


# ----------------------------------------------------------------------------
# Spread over a set, worst in both orders
# ----------------------------------------------------------------------------

def test_spread_picks_the_worst_in_either_order():
    assert model_records.spread([0.1, 0.3, 0.2])["worst"] == pytest.approx(0.3)
    assert model_records.spread([0.3, 0.1, 0.2])["worst"] == pytest.approx(0.3)
    assert model_records.spread([19.5, 18.9, 19.1], worst_is_high=False)["worst"] == pytest.approx(18.9)
    assert model_records.spread([18.9, 19.5, 19.1], worst_is_high=False)["worst"] == pytest.approx(18.9)


def test_spread_mean_and_median():
    summary = model_records.spread([1.0, 2.0, 3.0, 10.0])
    assert summary["mean"] == pytest.approx(4.0)
    assert summary["p50"] == pytest.approx(2.5)


def test_negative_dnl_counts_by_magnitude(tmp_path):
    levels = ramp()
    thresholds = model_records.ideal_taps()
    thresholds[4] -= 0.3 * LSB
    write_record(tmp_path / "a.rec", "ramp", levels, quantize(levels, thresholds))
    result = model_records.figures("linearity", str(tmp_path / "a.rec"))
    assert result["dnl_4"] == pytest.approx(-0.3, abs=2e-3)
    assert result["worst_dnl"] == pytest.approx(0.3, abs=2e-3)
    assert result["worst_inl"] == pytest.approx(0.3, abs=2e-3)


# ----------------------------------------------------------------------------
# Threshold files
# ----------------------------------------------------------------------------

def write_sample(folder, name, errors):
    (folder / name).mkdir(parents=True)
    lines = [f"error_t{tap}_mv = {value:.10e}" for tap, value in enumerate(errors, start=1)]
    (folder / name / "run.log").write_text("\n".join(lines) + "\n")


def test_threshold_run_gives_offsets_on_ideal_taps(tmp_path):
    write_sample(tmp_path, "sf_cold_sample_2", [1, -2, 3, -4, 5, -6, 7])
    write_sample(tmp_path, "sf_cold_sample_10", [0.5] * 7)
    cases = model_records.threshold_cases(str(tmp_path))
    assert [case[0] for case in cases] == ["sf_cold_sample_2", "sf_cold_sample_10"]
    name, group, taps, offsets = cases[0]
    assert group == "sf_cold_samples"
    assert taps == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2])
    assert offsets == pytest.approx([1, -2, 3, -4, 5, -6, 7])


def test_threshold_run_with_a_missing_tap_fails(tmp_path):
    write_sample(tmp_path, "sf_cold_sample_1", [0] * 6)
    with pytest.raises(model_records.RecordError, match="tap 7"):
        model_records.threshold_cases(str(tmp_path))


def test_model_run_gives_taps_and_offsets(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    lines = [f"tap_t{tap}_v = {0.5 + 0.1 * tap + 0.001:.6f}" for tap in range(1, 8)]
    lines += [f"offset_t{tap}_mv = {-tap:.3f}" for tap in range(1, 8)]
    (tmp_path / "ss_cold" / "command.log").write_text("\n".join(lines) + "\n")
    [(name, group, taps, offsets)] = model_records.model_cases(str(tmp_path))
    assert (name, group) == ("ss_cold", "ss_cold")
    assert taps[3] == pytest.approx(0.901)
    assert offsets == pytest.approx([-1, -2, -3, -4, -5, -6, -7])
    (tmp_path / "ss_cold" / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_records.RecordError, match="offset_t7"):
        model_records.model_cases(str(tmp_path))


def test_cases_file_round_trip(tmp_path):
    cases = [("nominal", "nominal", model_records.ideal_taps(), [0.0] * 7),
             ("sf_cold_sample_1", "sf_cold_samples", model_records.ideal_taps(), [1.5, -2, 0, 0, 0, 0, 11.5])]
    model_records.write_cases(str(tmp_path / "cases.txt"), cases)
    back = model_records.read_cases(str(tmp_path / "cases.txt"))
    assert back[1][0:2] == ("sf_cold_sample_1", "sf_cold_samples")
    assert back[1][3] == pytest.approx([1.5, -2, 0, 0, 0, 0, 11.5])


def test_parameters_are_fractions_and_volts():
    taps = model_records.ideal_taps()
    taps[1] = 0.72
    options = model_records.parameters(taps, [0, 5.0, 0, 0, 0, 0, 0])
    assert "-Patrex_model_records_tb.TAP_2=0.275" in options
    assert "-Patrex_model_records_tb.OFFSET_2=0.005" in options
    assert "-Patrex_model_records_tb.TAP_4=0.5" in options


@pytest.mark.parametrize("text, message", [
    ("nominal nominal 0.6 0.7\n", "fields"),
    ("nominal nominal" + " x" * 14 + "\n", "not a number"),
    ("a s" + " 0" * 14 + "\na s" + " 0" * 14 + "\n", "twice"),
    ("# only a comment\n", "no case"),
])
def test_garbled_cases_file_fails(tmp_path, text, message):
    (tmp_path / "cases.txt").write_text(text)
    with pytest.raises(model_records.RecordError, match=message):
        model_records.read_cases(str(tmp_path / "cases.txt"))


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.read_cases(str(tmp_path / "none.txt"))


# ----------------------------------------------------------------------------
# Records, garbled
# ----------------------------------------------------------------------------

def test_record_with_an_unknown_code_fails(tmp_path):
    levels = ramp(64)
    write_record(tmp_path / "a.rec", "ramp", levels, quantize(levels, model_records.ideal_taps()))
    text = (tmp_path / "a.rec").read_text().replace(" 011\n", " 0x1\n", 1)
    (tmp_path / "a.rec").write_text(text)
    with pytest.raises(model_records.RecordError, match="3-bit code"):
        model_records.read_record(str(tmp_path / "a.rec"))


def test_record_without_end_mark_fails(tmp_path):
    levels = ramp(64)
    write_record(tmp_path / "a.rec", "ramp", levels, quantize(levels, model_records.ideal_taps()), end=False)
    with pytest.raises(model_records.RecordError, match="end mark"):
        model_records.read_record(str(tmp_path / "a.rec"))


def test_short_record_fails(tmp_path):
    levels = ramp(64)
    write_record(tmp_path / "a.rec", "ramp", levels, quantize(levels, model_records.ideal_taps()))
    text = (tmp_path / "a.rec").read_text().replace("# samples 64", "# samples 65")
    (tmp_path / "a.rec").write_text(text)
    with pytest.raises(model_records.RecordError, match="not 65"):
        model_records.read_record(str(tmp_path / "a.rec"))


def test_sine_record_read_as_ramp_fails(tmp_path):
    levels = sine(64, 31, 0.39, center=0.9)
    write_record(tmp_path / "a.rec", "sine", levels, quantize(levels, model_records.ideal_taps()), cycles=31)
    with pytest.raises(model_records.RecordError, match="not a ramp"):
        model_records.figures("linearity", str(tmp_path / "a.rec"))


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def test_model_codes_follow_the_loaded_thresholds(tmp_path):
    taps = model_records.ideal_taps()
    offsets = [0, 0, 20.0, 0, 0, -30.0, 0]
    record = model_records.simulate("spectrum", taps, offsets, str(tmp_path), "case")
    header, levels, codes = model_records.read_record(record)
    thresholds = [tap + offset * 1e-3 for tap, offset in zip(taps, offsets)]
    assert len(codes) == model_records.SINE["samples"]
    assert numpy.array_equal(codes, quantize(levels, thresholds))


def test_loaded_delta_in_mv():
    values = {f"inl_{tap}": 0.0 for tap in range(1, 8)}
    values["inl_3"] = 0.2
    taps = model_records.ideal_taps()
    assert model_records.loaded_delta(values, taps, [0, 0, 20.0, 0, 0, 0, 0]) == pytest.approx(0.0, abs=1e-9)
    assert model_records.loaded_delta(values, taps, [0, 0, 10.0, 0, 0, 0, 0]) == pytest.approx(10.0)
    assert model_records.loaded_delta(values, taps, [0, 0, 20.0, 0, 0, 0, -4.0]) == pytest.approx(4.0)


def test_harmonic_folds_about_half_the_rate():
    assert model_records.harmonic(4087, 4093, 8192) == 3
    assert model_records.harmonic(6, 4093, 8192) == 2
    assert model_records.harmonic(4027, 4093, 8192) == 23
