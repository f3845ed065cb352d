import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sequencer_figures.py"
BENCH = CASES / "sequencer_bench_two_failures.log"
RESET_ONE = CASES / "sequencer_reset_one.log"
RESET_TWO = CASES / "sequencer_reset_two.log"


def run(bench, *resets):
    return subprocess.run([sys.executable, str(SCRIPT), "--bench", str(bench), "--reset", *map(str, resets)],
                          capture_output=True, text=True)


# KNOWN ANSWERS

@pytest.mark.parametrize("resets", [(RESET_ONE, RESET_TWO), (RESET_TWO, RESET_ONE)])
def test_counts_add_up(resets):
    result = run(BENCH, *resets)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 2", "unknown_outputs = 3"]


def test_failed_checks_are_shown():
    failures, failed = sequencer_figures.bench_failures(BENCH)
    assert failures == 2
    assert failed[1].startswith("FAIL at 10609.475 ns, single detection")
    assert "single detection" in run(BENCH, RESET_ONE).stderr


# BROKEN INPUTS

@pytest.mark.parametrize("bench", ["sequencer_bench_cut.log", "sequencer_bench_garbled.log",
                                   "sequencer_bench_miscount.log", "no_such.log"])
def test_bad_bench_log_fails(bench):
    with pytest.raises(sequencer_figures.FigureError):
        sequencer_figures.bench_failures(CASES / bench)
    result = run(CASES / bench, RESET_ONE)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("reset", ["sequencer_reset_twice.log", "sequencer_bench_two_failures.log",
                                   "no_such.log"])
def test_bad_reset_log_fails(reset):
    with pytest.raises(sequencer_figures.FigureError):
        sequencer_figures.unknown_outputs([RESET_ONE, CASES / reset])
    assert run(BENCH, RESET_ONE, CASES / reset).returncode != 0
