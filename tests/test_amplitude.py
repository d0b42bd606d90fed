import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "analysis"))

import amplitude  # noqa: E402


def fitted(name, **options):
    time, value = amplitude.read_waveform(CASES / name)
    return amplitude.fit(time, value, **options)


@pytest.mark.parametrize(
    "name, microvolts, degrees",
    [
        ("known_200uvp_30deg.txt", 200.0, 30.0),
        ("known_100uvp_30deg.txt", 100.0, 30.0),
        ("known_200uvp_210deg.txt", 200.0, 210.0),
        ("known_200uvp_shifted.txt", 200.0, 210.0),
        ("known_60uvp_300deg.txt", 60.0, 300.0),
    ],
)
def test_known_answer(name, microvolts, degrees):
    value, phase = fitted(name)
    assert value * 1e6 == pytest.approx(microvolts, rel=0.01)
    assert (phase - degrees + 180.0) % 360.0 - 180.0 == pytest.approx(0.0, abs=1.0)


def test_window_start_moves_nothing_on_a_steady_signal():
    late, _ = fitted("known_200uvp_30deg.txt")
    early, _ = fitted("known_200uvp_30deg.txt", start=2e-6)
    assert early == pytest.approx(late, rel=0.01)


def test_reference_moves_the_phase():
    _, phase = fitted("known_200uvp_30deg.txt", reference=2e-6)
    assert phase == pytest.approx(120.0, abs=1.0)


@pytest.mark.parametrize(
    "name, words",
    [
        ("missing_file.txt", "no such file"),
        ("three_columns.txt", "expected 2 columns"),
        ("nan_value.txt", "not finite"),
        ("short_window.txt", "shorter than the 10.000 us window"),
        ("time_not_increasing.txt", "time does not increase"),
    ],
)
def test_garbled_input_fails(name, words):
    with pytest.raises(amplitude.AmplitudeError, match=words):
        fitted(name)

    result = subprocess.run(
        [sys.executable, str(ROOT / "analysis" / "amplitude.py"), str(CASES / name)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert words in result.stderr
    assert "vout_uvp" not in result.stdout


def test_a_run_that_ends_early_fails_with_a_fixed_start():
    # the chain's post fixes the window at 4 to 14 us, so a waveform cut short cannot pass
    with pytest.raises(amplitude.AmplitudeError, match="before the window's end at 14.000 us"):
        fitted("short_window.txt", start=4e-6)


def test_command_prints_the_figure():
    result = subprocess.run(
        [sys.executable, str(ROOT / "analysis" / "amplitude.py"), str(CASES / "known_100uvp_30deg.txt")],
        capture_output=True, text=True, check=True)
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figure["vout_uvp"]) == pytest.approx(100.0, rel=0.01)


# signal-to-noise from the chain deck's noise file

def test_read_noise_takes_the_one_number():
    assert amplitude.read_noise(CASES / "chain_noise_good.txt") == pytest.approx(67.9029)


@pytest.mark.parametrize("name", ["chain_noise_two.txt", "chain_noise_text.txt", "chain_noise_negative.txt",
                                  "chain_noise_empty.txt", "chain_noise_absent.txt"])
def test_read_noise_rejects(name):
    with pytest.raises(amplitude.AmplitudeError):
        amplitude.read_noise(CASES / name)


def test_command_prints_the_ratio_over_the_noise():
    result = subprocess.run(
        [sys.executable, str(ROOT / "analysis" / "amplitude.py"), str(CASES / "known_100uvp_30deg.txt"),
         "--noise", str(CASES / "chain_noise_good.txt")],
        capture_output=True, text=True, check=True)
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figure["snr"]) == pytest.approx(100.0 / 67.9029, rel=0.01)


def test_command_fails_on_a_garbled_noise_file():
    result = subprocess.run(
        [sys.executable, str(ROOT / "analysis" / "amplitude.py"), str(CASES / "known_100uvp_30deg.txt"),
         "--noise", str(CASES / "chain_noise_text.txt")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "snr" not in result.stdout
