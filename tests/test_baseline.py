import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "analysis" / "baseline.py"


def run(name, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result, figures


@pytest.mark.parametrize(
    "name, microvolts, percent, tolerance",
    [
        ("wake_above_40uv.txt", 40.0, 3.0, 0.02),
        ("wake_below_40uv.txt", 40.0, 3.0, 0.02),
        ("wake_above_80uv.txt", 80.0, 6.0, 0.02),
        ("wake_bumps_30_then_60uv.txt", 60.0, 3.0, 0.05),
        ("wake_bumps_60_then_30uv.txt", 60.0, 3.0, 0.05),
    ],
)
def test_known_answer(name, microvolts, percent, tolerance):
    result, figures = run(name, "--also", "lna_idd")
    assert result.returncode == 0, result.stderr
    assert figures["baseline_err_uv"] == pytest.approx(microvolts, rel=tolerance)
    assert figures["lna_idd_err_pct"] == pytest.approx(percent, rel=0.02)


def test_slow_drift_is_not_hidden_by_the_last_sample():
    # the output is still 55 uV from its final value at the end of the run
    _, figures = run("wake_slow_drift.txt", "--also", "lna_idd")
    assert figures["baseline_err_uv"] > 90.0


def test_until_reads_the_listening_window_alone():
    result, figures = run("wake_then_powerdown.txt", "--until", "230e-6", "--also", "lna_idd")
    assert result.returncode == 0, result.stderr
    assert figures["baseline_err_uv"] == pytest.approx(40.0, rel=0.02)


def test_run_past_the_listening_window_fails_without_until():
    result, figures = run("wake_then_powerdown.txt", "--also", "lna_idd")
    assert result.returncode != 0
    assert "ready never rises" in result.stderr
    assert "baseline_err_uv" not in figures


def test_until_after_the_end_of_the_run_fails():
    result, figures = run("wake_above_40uv.txt", "--until", "400e-6", "--also", "lna_idd")
    assert result.returncode != 0
    assert "before --until" in result.stderr
    assert "baseline_err_uv" not in figures


@pytest.mark.parametrize(
    "name, words",
    [
        ("missing_file.txt", "no such file"),
        ("wake_five_columns.txt", "expected 6 columns"),
        ("wake_nan_value.txt", "not finite"),
        ("wake_time_not_increasing.txt", "time does not increase"),
        ("wake_never_ready.txt", "ready never rises"),
    ],
)
def test_garbled_input_fails(name, words):
    result, figures = run(name, "--also", "lna_idd")
    assert result.returncode != 0
    assert words in result.stderr
    assert "baseline_err_uv" not in figures
