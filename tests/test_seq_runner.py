"""The sequencer benches' runner (benches/seq/run_seq.py): parsing of the simulator logs,
its exit codes, and that it simulates the RTL of the project it lies in."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "seq" / "run_seq.py"

_spec = importlib.util.spec_from_file_location("run_seq", RUNNER)
run_seq = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_seq)


def case(name):
    return (CASES / name).read_text()


def cli(*args, cwd=ROOT, runner=RUNNER):
    return subprocess.run([sys.executable, str(runner), *args], cwd=cwd, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("log, which, count", [
    ("seq_bench_known.log", "bench", 5),
    ("seq_bench_clean.log", "bench", 0),
    ("seq_reset_known.log", "reset", 2),
])
def test_known_log_gives_its_count(log, which, count):
    assert run_seq.parse_log(case(log), which) == count


@pytest.mark.parametrize("log, which, words", [
    ("seq_bench_no_summary.log", "bench", "no summary"),
    ("seq_bench_garbled.log", "bench", "can't be parsed"),
    ("seq_bench_bad_summary.log", "bench", "can't be parsed"),
    ("seq_bench_miscount.log", "bench", "4 FAIL line(s) against a summary of 5"),
    ("seq_bench_summary_not_last.log", "bench", "not the last line"),
    ("seq_bench_two_summaries.log", "bench", "2 summary lines"),
    ("seq_bench_error.log", "bench", "error"),
    ("seq_reset_wrong_figure.log", "reset", "expected 'unknown_outputs'"),
    ("seq_bench_known.log", "reset", "can't be parsed"),
    ("seq_reset_known.log", "bench", "can't be parsed"),
])
def test_bad_log_fails(log, which, words):
    with pytest.raises(run_seq.LogError) as raised:
        run_seq.parse_log(case(log), which)
    assert words in str(raised.value)


def test_empty_log_fails():
    with pytest.raises(run_seq.LogError):
        run_seq.parse_log("", "bench")


def test_cli_prints_the_figure_after_parsing():
    done = cli("bench", "--parse", str(CASES / "seq_bench_known.log"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().splitlines()[-1] == "failures = 5"


@pytest.mark.parametrize("log", ["seq_bench_no_summary.log", "seq_bench_garbled.log", "seq_bench_miscount.log"])
def test_cli_fails_without_a_figure(log):
    done = cli("bench", "--parse", str(CASES / log))
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_reset_runs_clean(tmp_path):
    """seq_reset end to end on the project's RTL (under a second), in an --out folder."""
    done = cli("reset", "--out", str(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"
    assert (tmp_path / "seq_reset.log").is_file()


def _copy_project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "benches" / "seq", copy / "benches" / "seq",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "komet_rx_seq.sv", copy / "rtl")
    return copy


def test_runner_simulates_the_rtl_of_its_own_project(tmp_path):
    """A copy whose RTL doesn't compile fails, from any working folder, with no figure printed."""
    copy = _copy_project(tmp_path)
    rtl = copy / "rtl" / "komet_rx_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul", 1))
    done = cli("reset", "--out", str(tmp_path / "out"), cwd=tmp_path, runner=copy / "benches" / "seq" / "run_seq.py")
    assert done.returncode != 0
    assert "unknown_outputs =" not in done.stdout
    assert "iverilog failed" in done.stderr


def test_signoff_dir_is_the_work_folder(tmp_path):
    copy = _copy_project(tmp_path)
    env = {"SIGNOFF_DIR": str(tmp_path / "signoff_dir"), "PATH": os.environ["PATH"]}
    done = subprocess.run([sys.executable, str(copy / "benches" / "seq" / "run_seq.py"), "reset"], cwd=copy,
                          capture_output=True, text=True, env=env, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "signoff_dir" / "seq_reset.log").is_file()
