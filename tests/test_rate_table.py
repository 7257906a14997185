# ============================================================================
# test_rate_table.py        tests of the clock rate table
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rate_table  # noqa: E402


def write_run(folder, corner, period, error=0, missing=0, hold=0.5, decide=1.5):
    run = folder / f"{corner}_tclk_{period}"
    run.mkdir(parents=True)
    lines = ["conversions = 64", f"error_lsb = {error}", f"missing_codes = {missing}",
             f"hold_margin_ns = {hold}", f"t_decide_ns = {decide}", "t_reset_ns = 0.9"]
    (run / "post.log").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_periods_read_as_rates():
    assert rate_table.rate_of("20n") == 50
    assert rate_table.rate_of("6.66667n") == 150
    assert rate_table.rate_of("4e-09") == 250


def test_highest_clean_rate(tmp_path):
    write_run(tmp_path, "tt", "20n")
    write_run(tmp_path, "tt", "10n")
    write_run(tmp_path, "tt", "5n", error=1, hold=-0.1)
    write_run(tmp_path, "ss_cold", "20n")
    write_run(tmp_path, "ss_cold", "10n", missing=1)
    write_run(tmp_path, "ss_cold", "5n")
    runs = rate_table.read_runs(str(tmp_path))
    assert rate_table.highest_clean(runs["tt"]) == 100
    # a clean run above a failed one does not count
    assert rate_table.highest_clean(runs["ss_cold"]) == 50
    text = rate_table.table(runs, ["tt", "ss_cold"], [50, 100, 200])
    assert "| tt | 200 | 1 | 0 | -0.100 | 1.500 |" in text
    assert "| tt | 100 |" in text.split("highest")[1]
    assert "| ss_cold | 50 |" in text.split("highest")[1]


def test_no_clean_rate(tmp_path):
    write_run(tmp_path, "ff_hot", "20n", error=1)
    runs = rate_table.read_runs(str(tmp_path))
    assert rate_table.highest_clean(runs["ff_hot"]) is None
    assert "| ff_hot | none |" in rate_table.table(runs, ["ff_hot"], [50])


@pytest.mark.parametrize("order", [("20n", "4n"), ("4n", "20n")])
def test_highest_in_both_orders(tmp_path, order):
    for period in order:
        write_run(tmp_path, "fs_hot", period)
    runs = rate_table.read_runs(str(tmp_path))
    assert rate_table.highest_clean(runs["fs_hot"]) == 250


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    with pytest.raises(rate_table.RateError):
        rate_table.read_runs(str(tmp_path / "nothing"))


def test_missing_post_log_fails(tmp_path):
    (tmp_path / "tt_tclk_20n").mkdir()
    with pytest.raises(rate_table.RateError):
        rate_table.read_runs(str(tmp_path))


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "tt_tclk_20n"
    run.mkdir()
    (run / "post.log").write_text("error_lsb = 0\nmissing_codes = 0\nhold_margin_ns = 0.4\n")
    with pytest.raises(rate_table.RateError):
        rate_table.read_runs(str(tmp_path))


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt", "20n", hold="nan")
    with pytest.raises(rate_table.RateError):
        rate_table.read_runs(str(tmp_path))


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "tt", "20n")
    runs = rate_table.read_runs(str(tmp_path))
    with pytest.raises(rate_table.RateError):
        rate_table.check_complete(runs, ["tt"], [50, 100])
    with pytest.raises(rate_table.RateError):
        rate_table.check_complete(runs, ["tt", "ss_cold"], [50])


def test_command_line_fails_on_missing_run(tmp_path, capsys):
    write_run(tmp_path, "tt", "20n")
    assert rate_table.main(["rate_table.py", str(tmp_path), "tt", "50,100"]) == 1
    assert "no run at 100" in capsys.readouterr().err
