# ============================================================================
# test_bench_times.py        tests of the bench time table
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def make_run(spec, bench, run, start, end):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_run_time_is_first_to_last_file(tmp_path):
    make_run(tmp_path, "threshold", "tt_sample_1", 1000.0, 1030.0)
    make_run(tmp_path, "threshold", "tt_sample_2", 2000.0, 2060.0)
    make_run(tmp_path, "noise", "fs_hot", 500.0, 501.0)
    times = bench_times.bench_times(str(tmp_path))
    assert times["threshold"]["tt"] == pytest.approx([30.0, 60.0])
    assert times["noise"]["fs_hot"] == pytest.approx([1.0])


@pytest.mark.parametrize("order", [(10.0, 40.0), (40.0, 10.0)])
def test_longest_in_both_orders(tmp_path, order):
    make_run(tmp_path, "ramp", "ss_cold_sample_1", 0.0, order[0])
    make_run(tmp_path, "ramp", "ss_cold_sample_2", 100.0, 100.0 + order[1])
    text = bench_times.table(bench_times.bench_times(str(tmp_path)))
    assert "| ramp | ss_cold | 2 | 25 | 40 |" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(str(tmp_path / "nothing"))


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(str(tmp_path))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(str(tmp_path))
