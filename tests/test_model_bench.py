# ============================================================================
# test_model_bench.py        tests of the model's command benches
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_bench")


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_read_in_the_order_asked():
    text = "Circuit: x\nerror_t2_mv = -1.5e+00\nerror_t1_mv = 5.0000000000e-01\nerror_t10_mv = 9\n"
    assert model_bench.figures(text, ["error_t1_mv", "error_t2_mv"], "log") == [0.5, -1.5]


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="no figure error_t2_mv"):
        model_bench.figures("error_t1_mv = 1\n", ["error_t1_mv", "error_t2_mv"], "log")


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "-"])
def test_garbled_figure_fails(value):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(f"tap_t1_v = {value}\n", ["tap_t1_v"], "log")


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def test_tap_fractions():
    fractions = model_bench.tap_fractions([0.6, 0.7, 1.2], 0.5, 1.3)
    assert fractions == pytest.approx([0.125, 0.25, 0.875])


def test_search_thresholds_add_errors_in_mv():
    levels = model_bench.search_thresholds([-0.5, 0, 0, 1.5, 0, 0, 0], 0.5, 1.3)
    assert levels[0] == pytest.approx(0.5995)
    assert levels[3] == pytest.approx(0.9015)
    assert levels[6] == pytest.approx(1.2)


def test_offset_is_threshold_less_tap():
    offsets = model_bench.slice_offsets([0.9015, 0.5995], [0.9, 0.6])
    assert offsets == pytest.approx([0.0015, -0.0005])


def test_worst_delta_takes_either_sign_and_order():
    core = [0.6, 0.7, 0.8]
    assert model_bench.worst_delta_mv([0.601, 0.697, 0.8], core) == pytest.approx(3.0)
    assert model_bench.worst_delta_mv([0.603, 0.699, 0.8], core) == pytest.approx(3.0)
    assert model_bench.worst_delta_mv(core, [0.601, 0.697, 0.8]) == pytest.approx(3.0)


def test_worst_delta_needs_equal_lengths():
    with pytest.raises(ValueError):
        model_bench.worst_delta_mv([0.6, 0.7], [0.6])


def test_model_parameters_carry_offsets_in_volts():
    settings = {"vdd": 1.7, "vrl": 0.5, "vrh": 1.3}
    parameters = model_bench.model_parameters(settings, [0.125] * 7, [0.001 * tap for tap in range(7)])
    assert parameters["SUPPLY"] == 1.7
    assert parameters["TAP_1"] == 0.125
    assert parameters["OFFSET_1"] == 0.0
    assert parameters["OFFSET_7"] == pytest.approx(0.006)


def test_model_parameters_carry_sampling_delays():
    settings = {"vdd": 1.8, "vrl": 0.5, "vrh": 1.3}
    parameters = model_bench.model_parameters(settings, [0.125] * 7, [0.0] * 7, (0.55, 0.2))
    assert (parameters["T_SAMPLE_P"], parameters["T_SAMPLE_N"]) == (0.55, 0.2)
    assert "T_SAMPLE_P" not in model_bench.model_parameters(settings, [0.125] * 7, [0.0] * 7)


# ----------------------------------------------------------------------------
# Sampling delays
# ----------------------------------------------------------------------------

APERTURE_LOG = """threshold_p_mv = -9.375000e-02
threshold_n_mv = 8.437500e-01
delay_p_rise_ns = 6.000000e-01
delay_p_fall_ns = 5.000000e-01
delay_n_rise_ns = 3.000000e-01
delay_n_fall_ns = 1.000000e-01
delay_p_ns = 5.500000e-01
search_ok = 1.000000e+00
"""


def test_aperture_results():
    crossings, levels = model_bench.aperture_results(APERTURE_LOG, 0.5, 1.3)
    assert crossings == [0.6, 0.5, 0.3, 0.1]
    assert levels == pytest.approx([0.59990625, 1.20084375])


def test_aperture_search_at_its_edge_fails():
    with pytest.raises(model_bench.BenchError, match="search_ok"):
        model_bench.aperture_results(APERTURE_LOG.replace("search_ok = 1.0", "search_ok = 0.0"), 0.5, 1.3)


def test_aperture_log_without_a_direction_fails():
    text = APERTURE_LOG.replace("delay_n_fall_ns = 1.000000e-01\n", "")
    with pytest.raises(model_bench.BenchError, match="delay_n_fall_ns"):
        model_bench.aperture_results(text, 0.5, 1.3)


def test_sample_delays_are_the_mean_of_each_slice():
    assert model_bench.sample_delays([0.6, 0.5, 0.3, 0.1]) == pytest.approx((0.55, 0.2))
    assert model_bench.sample_delays([0.3, 0.1, 0.6, 0.5]) == pytest.approx((0.2, 0.55))


def test_sample_delay_before_the_clock_fails():
    with pytest.raises(model_bench.BenchError, match="before CLK rising"):
        model_bench.sample_delays([0.6, 0.5, 0.1, -0.3])


def test_worst_crossing_in_ps_either_sign_and_order():
    core = [0.6, 0.5, 0.3, 0.1]
    assert model_bench.worst_crossing_ps([0.61, 0.5, 0.3, 0.1], core) == pytest.approx(10.0)
    assert model_bench.worst_crossing_ps([0.6, 0.5, 0.3, 0.08], core) == pytest.approx(20.0)
    assert model_bench.worst_crossing_ps(core, [0.6, 0.5, 0.3, 0.08]) == pytest.approx(20.0)


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------

IDEAL = [500] * 8


def test_ideal_ramp_has_no_error():
    assert model_bench.density(IDEAL, 0.5, 1.3, 0.5, 1.3) == pytest.approx((0.0, 0.0))


def test_low_first_transition():
    # threshold 1 at 0.58 V: code 0 loses 100 samples (0.2 LSB), code 1 gains them
    counts = [400, 600, 500, 500, 500, 500, 500, 500]
    dnl, inl = model_bench.density(counts, 0.5, 1.3, 0.5, 1.3)
    assert dnl == pytest.approx(0.2)
    assert inl == pytest.approx(0.2)


def test_high_transition_and_double_error():
    # threshold 4 high by 0.1 LSB, then by 0.2 LSB
    once = model_bench.density([500, 500, 500, 550, 450, 500, 500, 500], 0.5, 1.3, 0.5, 1.3)
    twice = model_bench.density([500, 500, 500, 600, 400, 500, 500, 500], 0.5, 1.3, 0.5, 1.3)
    assert once == pytest.approx((0.1, 0.1))
    assert twice == pytest.approx((0.2, 0.2))


def test_worst_code_in_both_orders():
    first = model_bench.density([500, 530, 470, 500, 500, 500, 500, 500], 0.5, 1.3, 0.5, 1.3)
    last = model_bench.density([500, 500, 500, 500, 500, 470, 530, 500], 0.5, 1.3, 0.5, 1.3)
    assert first[0] == pytest.approx(0.06)
    assert last[0] == pytest.approx(0.06)
    assert first[1] == pytest.approx(0.06)
    assert last[1] == pytest.approx(0.06)


def test_ramp_wider_than_the_references():
    # 0.4 V to 1.4 V in 5000 samples keeps 0.2 mV steps
    counts = [1000, 500, 500, 500, 500, 500, 500, 1000]
    assert model_bench.density(counts, 0.4, 1.4, 0.5, 1.3) == pytest.approx((0.0, 0.0))


def test_ramp_that_misses_a_transition_fails():
    with pytest.raises(model_bench.BenchError, match="does not span"):
        model_bench.density([0, 1000, 500, 500, 500, 500, 500, 500], 0.5, 1.3, 0.5, 1.3)
    with pytest.raises(model_bench.BenchError, match="does not span"):
        model_bench.density([500, 500, 500, 500, 500, 500, 1500, 0], 0.5, 1.3, 0.5, 1.3)


def test_short_count_list_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.density([500] * 7, 0.5, 1.3, 0.5, 1.3)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_expand_drops_title_end_and_supplied_cells():
    lines = model_bench.expand(case("deck.sp"), {"atrex_array"}, ["* search here"])
    text = "\n".join(lines)
    assert "Test deck" not in text
    assert ".end\n" not in text + "\n" and not any(line.strip() == ".end" for line in lines)
    assert "rschematic" not in text and "+ VRH VRL" not in text
    assert ".subckt test_core" in text
    assert "xarray VDD VSS VIN VRH VRL atrex_array" in text
    assert lines.index("* search here") > lines.index("vsig sig 0 dc 0.9")


def test_expand_keeps_cells_that_are_not_supplied():
    lines = model_bench.expand(case("deck.sp"), set(), [])
    assert "rschematic VIN VSS 1k" in lines


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.sp\n.end\n")
    with pytest.raises(model_bench.BenchError, match="nowhere.sp"):
        model_bench.expand(str(deck), set(), [])


def test_kit_cells_in_the_order_asked():
    lines = model_bench.kit_cells(open(case("kit.spice")).read(),
                                  ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1"])
    assert lines[0].startswith(".subckt sky130_fd_sc_hd__clkbuf_4")
    assert lines.count(".ends") == 2
    assert lines[-2].startswith("X1 VPWR A Y")


def test_missing_kit_cell_fails():
    with pytest.raises(model_bench.BenchError, match="dfrtn_1"):
        model_bench.kit_cells(open(case("kit.spice")).read(), ["sky130_fd_sc_hd__dfrtn_1"])


def test_compose_takes_the_netlist_cells(monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", CASES)
    settings = {"header": "header.spice", "netlist": case("netlist.spice"), "kit": case("kit.spice")}
    text = model_bench.compose("Title line", settings, "deck.sp", ["* search"])
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == ".include header.spice"
    assert lines[2] == f".include {case('netlist.spice')}"
    assert "rschematic VIN VSS 1k" not in lines
    assert sum(line.startswith(".subckt sky130_fd_sc_hd__") for line in lines) == 1
    assert lines[-1] == ".end"


def test_compose_puts_control_lines_before_the_body(monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", CASES)
    settings = {"header": "header.spice", "netlist": case("netlist.spice"), "kit": case("kit.spice")}
    control = model_bench.settings_control({"aperture_full": 0})
    assert control == [".control", "set aperture_full = 0", ".endc"]
    lines = model_bench.compose("Title line", settings, "deck.sp", [], control).splitlines()
    assert lines.index("set aperture_full = 0") < lines.index("vsig sig 0 dc 0.9")


# ----------------------------------------------------------------------------
# Corner and runs
# ----------------------------------------------------------------------------

ENVIRON = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
           "SIGNOFF_VDD": "1.7", "SIGNOFF_VRL": "0.5", "SIGNOFF_VRH": "1.3"}


def test_corner_settings():
    settings = model_bench.corner_settings(ENVIRON)
    assert (settings["vdd"], settings["vrl"], settings["vrh"]) == (1.7, 0.5, 1.3)


@pytest.mark.parametrize("change", [{"SIGNOFF_VRH": None}, {"SIGNOFF_NETLIST": None},
                                    {"SIGNOFF_VDD": "high"}, {"SIGNOFF_VRH": "0.4"}])
def test_bad_corner_fails(change):
    environ = dict(ENVIRON)
    for key, value in change.items():
        if value is None:
            del environ[key]
        else:
            environ[key] = value
    with pytest.raises(model_bench.BenchError):
        model_bench.corner_settings(environ)


def test_run_that_prints_an_error_fails(tmp_path):
    run = model_bench.start(["sh", "-c", "echo 'Error: no such vector v(t1)'"], str(tmp_path), "x.log")
    with pytest.raises(model_bench.BenchError, match="no such vector"):
        model_bench.finish(run, str(tmp_path))


def test_run_that_exits_non_zero_fails(tmp_path):
    run = model_bench.start(["sh", "-c", "echo tap_t1_v = 0.6; exit 3"], str(tmp_path), "x.log")
    with pytest.raises(model_bench.BenchError, match="status 3"):
        model_bench.finish(run, str(tmp_path))


def test_clean_run_returns_its_log(tmp_path):
    run = model_bench.start(["sh", "-c", "echo error_t1_mv = 0.5"], str(tmp_path), "x.log")
    assert model_bench.finish(run, str(tmp_path)) == "error_t1_mv = 0.5\n"


def test_missing_tool_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="cannot start"):
        model_bench.start(["no_such_simulator_here"], str(tmp_path), "x.log")


def test_stop_ends_a_run_left_going(tmp_path):
    run = model_bench.start(["sleep", "30"], str(tmp_path), "x.log")
    model_bench.stop([run])
    assert run[0].poll() is not None


def test_run_all_keeps_names_and_width(tmp_path):
    # each run notes how many runs were going when it started
    note = "ls {0} | grep -c going > {0}/count_$0; touch {0}/going_$0; sleep 0.3; rm {0}/going_$0; echo $0"
    commands = {name: ["sh", "-c", note.format(tmp_path), name] for name in ("a", "b", "c")}
    logs = model_bench.run_all(str(tmp_path), commands, width=2)
    assert logs == {"a": "a\n", "b": "b\n", "c": "c\n"}
    counts = sorted(int((tmp_path / f"count_{name}").read_text()) for name in "abc")
    assert max(counts) <= 1


def test_run_all_stops_the_others_on_a_failure(tmp_path):
    commands = {"bad": ["sh", "-c", "exit 2"], "long": ["sleep", "30"], "never": ["sh", "-c", "echo no"]}
    with pytest.raises(model_bench.BenchError, match="status 2"):
        model_bench.run_all(str(tmp_path), commands, width=2)
    assert not (tmp_path / "never.log").exists()


# ----------------------------------------------------------------------------
# Model testbenches in Icarus
# ----------------------------------------------------------------------------

def nominal(**changes):
    settings = {"vdd": 1.8, "vrl": 0.5, "vrh": 1.3}
    parameters = model_bench.model_parameters(settings, [tap / 8 for tap in range(1, 8)], [0.0] * 7)
    parameters.update(changes)
    return parameters


def test_model_search_finds_tap_plus_offset(tmp_path):
    parameters = nominal(TAP_2=0.26, OFFSET_6=-0.004, HALVINGS=12)
    log = model_bench.icarus(str(tmp_path), "search", "atrex_model_search", parameters)
    found = model_bench.figures(log, [f"model_t{tap}_v" for tap in range(1, 8)], "search.log")
    expected = [0.6, 0.5 + 0.26 * 0.8, 0.8, 0.9, 1.0, 1.096, 1.2]
    assert found == pytest.approx(expected, abs=3e-5)


def test_model_density_sees_a_low_tap(tmp_path):
    # tap 3 at 0.79 V: code 2 narrow and code 3 wide by 0.1 LSB
    fractions = [tap / 8 for tap in range(1, 8)]
    fractions[2] = 0.3625
    counts = model_bench.ramp_counts(str(tmp_path), fractions, 0.5, 1.3, 1.8)
    assert counts == [500, 500, 450, 550, 500, 500, 500, 500]
    assert model_bench.density(counts, 0.5, 1.3, 0.5, 1.3) == pytest.approx((0.1, 0.1))


# Ramps on the thresholds flip at the sampling delays. Ramps that cross
# 1 mV above threshold 1 and below threshold 7 flip 15.9 ps away from them
# at 63 mV/ns, later for a rising ramp across tap 1.
SHIFT_NS = 1e-3 / 0.063


@pytest.mark.parametrize("level_1, level_7, expected", [
    (0.6, 1.2, [0.5, 0.5, 0.2, 0.2]),
    (0.601, 1.199, [0.5 + SHIFT_NS, 0.5 - SHIFT_NS, 0.2 - SHIFT_NS, 0.2 + SHIFT_NS]),
])
def test_model_ramps_flip_at_the_sampling_delays(tmp_path, level_1, level_7, expected):
    parameters = nominal(T_SAMPLE_P=0.5, T_SAMPLE_N=0.2, HALVINGS=12, RAMPS=1, RAMP_SLOPE=0.063,
                         LEVEL_1=level_1, LEVEL_7=level_7)
    log = model_bench.icarus(str(tmp_path), "search", "atrex_model_search", parameters)
    names = [f"model_cross_{name}_ns" for name in model_bench.CROSSINGS]
    found = model_bench.figures(log, names, "search.log")
    assert found == pytest.approx(expected, abs=2e-3)


def test_model_with_a_negative_sampling_delay_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.icarus(str(tmp_path), "search", "atrex_model_search", nominal(T_SAMPLE_N=-0.1))
