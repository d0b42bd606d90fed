import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE.parent / "analysis"))

import envelope  # noqa: E402
import records  # noqa: E402

CASES = HERE / "cases"


# manchester chips and the correlator stand-in

def test_chips_of_one_and_zero():
    assert records.chips("10") == "1001"
    assert records.chips("0") == "01"


def test_decode_takes_the_larger_chip_in_either_order():
    assert records.decode(np.array([3.0, 1.0, 1.0, 3.0])) == "10"
    assert records.decode(np.array([1.0, 3.0, 3.0, 1.0])) == "01"


def keyed_output(bits, amplitude, step=20e-9):
    """Out for a pattern whose keyed chips carry a 125 kHz sine of the given amplitude."""
    stop = records.LEAD_S + len(bits) * records.BIT_S + 50e-6
    time = np.arange(0.0, stop, step)
    value = np.full_like(time, 0.8)
    chip_s = records.BIT_S / 2
    for index, chip in enumerate(records.chips(bits)):
        if chip == "1":
            start = records.LEAD_S + index * chip_s
            inside = (time >= start) & (time < start + chip_s)
            value[inside] += amplitude * np.sin(2 * math.pi * records.SUBCARRIER_HZ * time[inside] + 0.7)
    return time, value


def test_chip_amplitudes_known_answer():
    time, value = keyed_output("10", 100e-6)
    amplitudes = records.chip_amplitudes(time, value, "10")
    assert amplitudes == pytest.approx([100e-6, 0.0, 0.0, 100e-6], abs=1e-6)


def test_chip_amplitudes_tell_a_factor_of_two():
    time, value = keyed_output("1", 100e-6)
    one = records.chip_amplitudes(time, value, "1")[0]
    time, value = keyed_output("1", 200e-6)
    two = records.chip_amplitudes(time, value, "1")[0]
    assert two / one == pytest.approx(2.0, rel=1e-3)


def test_pattern_source_keys_only_the_first_chip_of_a_one():
    text = records.pattern_source(1e-3, "1")
    pairs = np.array(text[text.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    keyed = pairs[pairs[:, 1] > 0, 0]
    assert keyed.min() >= records.LEAD_S
    assert keyed.max() <= records.LEAD_S + records.BIT_S / 2


# parameter files

def test_read_parameters():
    values = envelope.read_parameters(CASES / "model_parameters_tt.txt")
    assert values["r2"] == pytest.approx(419772.207)
    assert set(values) == set(envelope.PARAMETERS)


@pytest.mark.parametrize("name", ["model_parameters_no_q.txt", "model_parameters_garbled.txt",
                                  "model_parameters_unknown_name.txt", "model_parameters_missing.txt"])
def test_read_parameters_rejects(name):
    with pytest.raises(envelope.ModelError):
        envelope.read_parameters(CASES / name)


# noise added to the pattern

def test_shaped_noise_of_a_flat_density():
    frequency, density = records.read_density(CASES / "noise_density_flat.txt")
    step = 20e-9
    noise = records.shaped_noise(200_000, step, frequency, density, seed=3)
    # 500 nV/rtHz over the 25 MHz up to half the sample rate
    assert np.std(noise) == pytest.approx(500e-9 * math.sqrt(1 / (2 * step)), rel=0.02)


def test_shaped_noise_tells_a_factor_of_two():
    frequency, density = records.read_density(CASES / "noise_density_flat.txt")
    one = records.shaped_noise(100_000, 20e-9, frequency, density, seed=3)
    two = records.shaped_noise(100_000, 20e-9, frequency, 2 * density, seed=3)
    assert np.std(two) / np.std(one) == pytest.approx(2.0, rel=1e-9)


def test_shaped_noise_follows_the_curve():
    frequency = np.array([1e3, 1e5, 1e6, 1e7])
    density = np.array([1e-6, 1e-6, 1e-9, 1e-9])
    noise = records.shaped_noise(2 ** 18, 20e-9, frequency, density, seed=5)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2
    bins = np.fft.rfftfreq(noise.size, 20e-9)
    low = spectrum[(bins > 2e3) & (bins < 5e4)].mean()
    high = spectrum[(bins > 2e6) & (bins < 9e6)].mean()
    assert low / high == pytest.approx(1e6, rel=0.1)


@pytest.mark.parametrize("name", ["noise_density_negative.txt", "noise_density_missing.txt",
                                  "bandpass_known.txt"])
def test_read_density_rejects(name):
    with pytest.raises(records.RecordError):
        records.read_density(CASES / name)


# the noise bench's figure beside the pattern

def test_read_noise_takes_the_printed_figure():
    assert records.read_noise(CASES / "noise_log_good.log") == pytest.approx(73.295)


@pytest.mark.parametrize("name", ["noise_log_missing.log", "noise_log_nan.log", "noise_log_twice.log",
                                  "noise_log_absent.log"])
def test_read_noise_rejects(name):
    with pytest.raises(records.RecordError):
        records.read_noise(CASES / name)
