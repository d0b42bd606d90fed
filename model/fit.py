#!/usr/bin/env python3
"""Parameters of the envelope model from the front-end and band-pass benches."""

import math

import numpy as np

SOURCE_OHM = 50.0


class FitError(Exception):
    pass


def available_power(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)


def source_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source that makes the given available power."""
    return np.sqrt(8 * SOURCE_OHM * available_power(dbm))


def fit_conversion(power_w, drop_v):
    """k_conv (V/W) and p_comp (W) of drop = k_conv P / (1 + P / p_comp).

    The line P / drop = 1 / k_conv + P / (k_conv p_comp) is fitted by least squares. A line
    that falls with power is expansion, which the model's form can't hold, so it fails.
    """
    power = np.asarray(power_w, dtype=float)
    drop = np.asarray(drop_v, dtype=float)
    if power.shape != drop.shape or power.size < 3:
        raise FitError("the conversion needs three or more powers, each with its drop")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(drop))):
        raise FitError("a power or a drop is not a number")
    if np.any(power <= 0) or np.any(drop <= 0):
        raise FitError("every power and every drop must be positive")
    if np.unique(power).size != power.size:
        raise FitError("the powers must differ")

    slope, intercept = np.polyfit(power, power / drop, 1)
    if intercept <= 0:
        raise FitError("the small-signal conversion came out negative")
    if slope <= 0:
        raise FitError("the drop grows faster than the square law (no compression to fit)")
    k_conv = 1 / intercept
    p_comp = intercept / slope
    return k_conv, p_comp


def conversion(power_w, k_conv, p_comp):
    power = np.asarray(power_w, dtype=float)
    return k_conv * power / (1 + power / p_comp)


def read_bandpass(path):
    """Frequency, complex gain out / det_p and |det_p| per ampere from the band-pass bench."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if not lines:
        raise FitError(f"{path}: no data")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    expected = ["frequency", "gain_re", "gain_im", "det_z"]
    if header != expected:
        raise FitError(f"{path}: the columns are {header}, not {expected}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise FitError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 20:
        raise FitError(f"{path}: fewer than 20 rows of 4 columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: the frequency does not increase")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3]


def fit_pole(frequency, magnitude):
    """Corner of a first-order low-pass: where the magnitude falls 3 dB below its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise FitError("a magnitude is not positive")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the magnitude never falls 3 dB within the sweep")
    upper = below[0]
    lower = upper - 1
    # straight line in log frequency and log magnitude between the two points
    fraction = (math.log(level) - math.log(magnitude[lower])) / (
        math.log(magnitude[upper]) - math.log(magnitude[lower]))
    return math.exp(math.log(frequency[lower]) + fraction * (
        math.log(frequency[upper]) - math.log(frequency[lower])))


def fit_bandpass(frequency, gain, c1, iterations=200):
    """r1, r2, f_loop and q_loop of the band-pass stage.

    H = (1 + s c1 (r1 + r2)) / ((1 + s c1 r1) (1 + s / (w q) + (s / w)^2)), w = 2 pi f_loop, is
    fitted to the complex log of the gain by Levenberg-Marquardt over the logs of its four
    time constants and Q. The start comes from the sweep: the gain's peak and the two
    frequencies where it is 3 dB below the peak.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 8 or frequency.size != gain.size:
        raise FitError("the band-pass fit needs eight or more points of gain")
    if c1 <= 0:
        raise FitError("c1 must be positive")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise FitError("a gain is zero or not finite")

    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    low = np.nonzero(magnitude[:peak] < level)[0]
    high = np.nonzero(magnitude[peak:] < level)[0]
    if magnitude[peak] <= math.sqrt(2) or low.size == 0 or high.size == 0:
        raise FitError("the sweep shows no band-pass: no peak above 3 dB with both corners inside")
    f_low = frequency[low[-1]]
    f_high = frequency[peak + high[0]]
    tau_p = 1 / (2 * math.pi * f_low)
    start = np.log([tau_p, magnitude[peak] * tau_p, f_high, 0.7])

    def residual(parameters):
        error = np.log(_response(frequency, *np.exp(parameters))) - np.log(gain)
        return np.concatenate([error.real, error.imag])

    parameters = start
    error = residual(parameters)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for column in range(parameters.size):
            nudge = np.zeros_like(parameters)
            nudge[column] = 1e-6
            jacobian[:, column] = (residual(parameters + nudge) - error) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = residual(parameters + step)
        if trial @ trial < error @ error:
            parameters, error = parameters + step, trial
            damping *= 0.3
            if np.abs(step).max() < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    else:
        raise FitError(f"the band-pass fit did not settle in {iterations} steps")

    tau_p, tau_z, f_loop, q_loop = np.exp(parameters)
    if tau_z <= tau_p:
        raise FitError("the band-pass fit found no gain above one")
    return {"r1": tau_p / c1, "r2": (tau_z - tau_p) / c1, "f_loop": f_loop, "q_loop": q_loop,
            "rms_error": math.sqrt(error @ error / error.size)}


def _response(frequency, tau_p, tau_z, f_loop, q_loop):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w = 2 * math.pi * f_loop
    return (1 + s * tau_z) / ((1 + s * tau_p) * (1 + s / (w * q_loop) + (s / w) ** 2))


def bandpass_response(frequency, r1, r2, c1, f_loop, q_loop):
    return _response(frequency, c1 * r1, c1 * (r1 + r2), f_loop, q_loop)
