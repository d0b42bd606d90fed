import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "model"))

import fit  # noqa: E402

CASES = HERE / "cases"
POWERS_DBM = np.array([-61, -58, -55, -52, -49])


# conversion

def test_conversion_known_answer():
    power = fit.available_power(POWERS_DBM)
    drop = fit.conversion(power, 2.0e4, 150e-9)
    k_conv, p_comp = fit.fit_conversion(power, drop)
    assert k_conv == pytest.approx(2.0e4, rel=1e-9)
    assert p_comp == pytest.approx(150e-9, rel=1e-9)


def test_conversion_order_of_points_does_not_matter():
    power = fit.available_power(POWERS_DBM)
    drop = fit.conversion(power, 1.2e4, 40e-9)
    forward = fit.fit_conversion(power, drop)
    backward = fit.fit_conversion(power[::-1], drop[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward[0] == pytest.approx(1.2e4, rel=1e-9)


def test_conversion_tells_a_factor_of_two():
    power = fit.available_power(POWERS_DBM)
    one = fit.fit_conversion(power, fit.conversion(power, 1.0e4, 100e-9))
    two = fit.fit_conversion(power, fit.conversion(power, 2.0e4, 100e-9))
    assert two[0] / one[0] == pytest.approx(2.0, rel=1e-9)


def test_source_amplitude_of_minus_55_dbm():
    # 3.16 nW available from 50 ohm: 1.125 mV at the source's open terminals
    assert fit.source_amplitude(-55) == pytest.approx(1.1247e-3, rel=1e-4)


@pytest.mark.parametrize("drop", [
    [10e-6, 20e-6, 40e-6, 85e-6, 180e-6],      # grows faster than the square law
    [10e-6, 20e-6, -40e-6, 80e-6, 160e-6],     # a rise, not a drop
    [10e-6, 20e-6, float("nan"), 80e-6, 160e-6],
    [10e-6, 20e-6, 40e-6],                     # one count short of the powers
])
def test_conversion_rejects_bad_drops(drop):
    with pytest.raises(fit.FitError):
        fit.fit_conversion(fit.available_power(POWERS_DBM), drop)


def test_conversion_needs_three_distinct_powers():
    power = fit.available_power([-55, -55, -52])
    with pytest.raises(fit.FitError):
        fit.fit_conversion(power, [40e-6, 40e-6, 80e-6])
    with pytest.raises(fit.FitError):
        fit.fit_conversion(power[:2], [40e-6, 80e-6])


# band-pass

def test_bandpass_known_answer():
    frequency = np.logspace(3, 6, 121)
    gain = fit.bandpass_response(frequency, 44e3, 420e3, 68e-12, 0.85e6, 0.43)
    result = fit.fit_bandpass(frequency, gain, 68e-12)
    assert result["r1"] == pytest.approx(44e3, rel=1e-4)
    assert result["r2"] == pytest.approx(420e3, rel=1e-4)
    assert result["f_loop"] == pytest.approx(0.85e6, rel=1e-4)
    assert result["q_loop"] == pytest.approx(0.43, rel=1e-4)


def test_bandpass_resistors_follow_c1():
    frequency = np.logspace(3, 6, 121)
    gain = fit.bandpass_response(frequency, 30e3, 300e3, 68e-12, 1.2e6, 0.3)
    half = fit.fit_bandpass(frequency, gain, 34e-12)
    assert half["r1"] == pytest.approx(60e3, rel=1e-4)
    assert half["r2"] == pytest.approx(600e3, rel=1e-4)


def test_bandpass_rejects_a_flat_gain():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(fit.FitError):
        fit.fit_bandpass(frequency, np.ones(61, dtype=complex), 68e-12)


def test_bandpass_rejects_nan():
    frequency = np.logspace(3, 6, 61)
    gain = fit.bandpass_response(frequency, 44e3, 420e3, 68e-12, 0.85e6, 0.43)
    gain[30] = complex("nan")
    with pytest.raises(fit.FitError):
        fit.fit_bandpass(frequency, gain, 68e-12)


# detector pole

def test_pole_known_answer():
    frequency = np.logspace(3, 7.5, 181)
    magnitude = 56e3 / np.sqrt(1 + (frequency / 2.0e6) ** 2)
    assert fit.fit_pole(frequency, magnitude) == pytest.approx(2.0e6, rel=0.005)


def test_pole_not_reached():
    frequency = np.logspace(3, 5, 41)
    magnitude = 56e3 / np.sqrt(1 + (frequency / 2.0e6) ** 2)
    with pytest.raises(fit.FitError):
        fit.fit_pole(frequency, magnitude)


# band-pass bench output

def test_read_bandpass_case():
    frequency, gain, det_z = fit.read_bandpass(CASES / "bandpass_known.txt")
    assert frequency.size == 61
    result = fit.fit_bandpass(frequency, gain, 68e-12)
    assert result["r2"] == pytest.approx(420e3, rel=1e-3)
    assert fit.fit_pole(frequency, det_z) == pytest.approx(2.0e6, rel=0.01)


@pytest.mark.parametrize("name", ["bandpass_wrong_columns.txt", "bandpass_nan.txt",
                                  "bandpass_frequency_falls.txt", "bandpass_missing.txt"])
def test_read_bandpass_rejects(name):
    with pytest.raises(fit.FitError):
        fit.read_bandpass(CASES / name)


def test_magnitude_at_125_khz_is_the_gain():
    gain = fit.bandpass_response([125e3], 44e3, 420e3, 68e-12, 0.85e6, 0.43)[0]
    assert 8 < abs(gain) < 10.6
    assert math.isclose(abs(fit.bandpass_response([0.01], 44e3, 420e3, 68e-12, 0.85e6, 0.43)[0]),
                        1.0, rel_tol=1e-6)
