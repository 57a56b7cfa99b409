from pathlib import Path

import pytest

from modalyn import results

ROOT = Path(__file__).resolve().parent.parent
cpu_table = results.load_module("cpu_table", ROOT / "doc/cpu_table.py")

BENCHES = {bench: "parts" for _, names, _ in cpu_table.JOBS for bench in names}


def write_run(folder, bench, setting, text, log="run.log", fault=None):
    place = folder / "faults" / fault / "run" / "spec" if fault else folder / "spec"
    run = place / bench / setting
    run.mkdir(parents=True, exist_ok=True)
    (run / log).write_text(text)


def whole_run(folder):
    """Every bench once at tt with 60 s, the clock twice more at 30 and 90 s, one of them a fault rerun."""
    for bench in BENCHES:
        write_run(folder, bench, "tt", "duty_pct = 50\ncpu_s = 60.0\n",
                  log="command.log" if bench in ("lane", "model", "flow") else "run.log")
    write_run(folder, "clock", "ff_cold", "cpu_s = 30\n")
    write_run(folder, "clock", "tt", "cpu_s = 90\n", fault="interpolator")
    return folder


def line(lines, job, bench):
    return next(text for text in lines if text.startswith(f"| {job} | {bench} |"))


def test_sums_by_bench_and_job(tmp_path):
    runs = cpu_table.bench_runs(whole_run(tmp_path))
    lines = cpu_table.table(runs, BENCHES)
    assert line(lines, "clock", "clock") == "| clock | clock | 3 (1 for faults) | 30 to 90 | 3.0 | |"
    assert line(lines, "clock", "all") == "| clock | all | | | 4.0 | 18 |"
    assert line(lines, "lane", "lane") == "| lane | lane | 1 | 60 | 1.0 | |"
    benches = len(BENCHES)
    assert line(lines, "every bench", "all") == f"| every bench | all | {benches + 2} | | {benches + 2:.1f} | 215 |"


def test_last_cpu_line_is_the_total(tmp_path):
    write_run(tmp_path, "offset", "tt", "cpu_s = 5\nseed 1\ncpu_s = 12.5\n", log="command.log")
    assert cpu_table.bench_runs(tmp_path) == [("offset", "tt", None, 12.5)]


def test_missing_cpu_line_fails(tmp_path):
    write_run(tmp_path, "clock", "tt", "duty_pct = 50\n")
    with pytest.raises(cpu_table.CpuError, match="no cpu_s"):
        cpu_table.bench_runs(tmp_path)


def test_garbled_cpu_line_fails(tmp_path):
    write_run(tmp_path, "clock", "tt", "cpu_s = twelve\n")
    with pytest.raises(cpu_table.CpuError, match="no cpu_s"):
        cpu_table.bench_runs(tmp_path)


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "clock" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_table.CpuError, match="no bench log"):
        cpu_table.bench_runs(tmp_path)


def test_bench_missing_from_run_fails(tmp_path):
    write_run(tmp_path, "clock", "tt", "cpu_s = 1\n")
    with pytest.raises(cpu_table.CpuError, match="no run of bench"):
        cpu_table.table(cpu_table.bench_runs(tmp_path), BENCHES)


def test_bench_outside_every_job_fails(tmp_path):
    with pytest.raises(cpu_table.CpuError, match="no CI job"):
        cpu_table.table([], {**BENCHES, "eye_scan": "parts"})


def test_ci_total_adds_user_and_system(tmp_path):
    times = tmp_path / "times.txt"
    times.write_text("0m0.010s 0m0.005s\n150m30.000s 4m30.000s\n")
    assert cpu_table.ci_total(times) == pytest.approx(155.0)
    times.write_text("0m0.010s 0m0.005s\n")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.ci_total(times)


def test_readme_without_marker_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no table here\n")
    with pytest.raises(cpu_table.CpuError, match="no place"):
        cpu_table.insert(readme, ["| a |"], "run")
