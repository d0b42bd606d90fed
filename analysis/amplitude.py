#!/usr/bin/env python3
"""125 kHz amplitude of the receiver output, fitted over a drifting baseline.

The model over the window is a quadratic baseline plus the keying fundamental and
its third and fifth harmonics, fitted by least squares on a uniform resampling of
the simulator's uneven time points.
"""

import argparse
import math
import sys

import numpy as np

from waveform import WaveformError, read_columns

KEYING_HZ = 125e3
WINDOW_S = 10e-6  # the chain's 4 to 14 us, one and a quarter keying periods
RESAMPLE_S = 5e-9
HARMONICS = (1, 3, 5)


class AmplitudeError(Exception):
    pass


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file (or any two-column text)."""
    try:
        data = read_columns(path, 2)
    except WaveformError as error:
        raise AmplitudeError(str(error)) from None
    return data[:, 0], data[:, 1]


def fit(time, value, start=None, window=WINDOW_S, frequency=KEYING_HZ, reference=0.0):
    """Amplitude (V peak) and phase (degrees) of the fundamental.

    The window is the last `window` seconds unless `start` is given. The phase is
    that of the fundamental against sin(2 pi f (t - reference)), the fundamental of
    a keying square wave whose carrier-on half starts at `reference`.
    """
    if window <= 0 or frequency <= 0:
        raise AmplitudeError("window and frequency must be positive")
    stop = time[-1]
    if start is not None and start + window > stop + 1e-15:
        raise AmplitudeError(f"the waveform ends at {stop * 1e6:.3f} us, before the window's end at "
                             f"{(start + window) * 1e6:.3f} us")
    if start is None:
        start = stop - window
    if start < time[0] - 1e-15 or start + window > stop + 1e-15:
        span = (stop - time[0]) * 1e6
        raise AmplitudeError(f"the waveform spans {span:.3f} us, shorter than the {window * 1e6:.3f} us window")

    count = int(round(window / RESAMPLE_S)) + 1
    grid = np.linspace(start, start + window, count)
    samples = np.interp(grid, time, value)

    centre = (grid - (start + window / 2)) / window
    columns = [np.ones_like(grid), centre, centre**2]
    for order in HARMONICS:
        angle = 2 * math.pi * order * frequency * (grid - reference)
        columns += [np.sin(angle), np.cos(angle)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)

    in_phase, quadrature = solution[3], solution[4]
    amplitude = math.hypot(in_phase, quadrature)
    phase = math.degrees(math.atan2(quadrature, in_phase)) % 360.0
    return amplitude, phase


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="two columns: time in s, output in V")
    parser.add_argument("--name", default="vout_uvp", help="figure name to print")
    parser.add_argument("--window", type=float, default=WINDOW_S, help="fit window in s (default 10 us)")
    parser.add_argument("--start", type=float, help="window start in s (default: the last window of the file)")
    parser.add_argument("--frequency", type=float, default=KEYING_HZ, help="keying frequency in Hz")
    parser.add_argument("--reference", type=float, default=0.0, help="start of a carrier-on half period in s")
    parser.add_argument("--noise", help="file holding the output noise in uVrms over the band; prints the "
                        "signal-to-noise ratio, the amplitude in uVp over that noise")
    options = parser.parse_args(argv)

    try:
        time, value = read_waveform(options.waveform)
        amplitude, phase = fit(time, value, options.start, options.window, options.frequency, options.reference)
    except AmplitudeError as error:
        print(f"amplitude: {error}", file=sys.stderr)
        return 1

    print(f"{options.name} = {amplitude * 1e6:.4g}")
    print(f"{options.name.replace('_uvp', '')}_phase_deg = {phase:.4g}")
    if options.noise is not None:
        try:
            noise = read_noise(options.noise)
        except AmplitudeError as error:
            print(f"amplitude: {error}", file=sys.stderr)
            return 1
        ratio = amplitude * 1e6 / noise
        print(f"snr = {ratio:.4g}")
        print(f"snr_db = {20 * math.log10(ratio):.4g}")
    return 0


def read_noise(path):
    """The one positive number, in uVrms, that the deck wrote to `path`."""
    try:
        fields = open(path).read().split()
    except OSError as error:
        raise AmplitudeError(f"cannot read the noise file: {error}") from None
    if len(fields) != 1:
        raise AmplitudeError(f"{path}: expected one number, found {len(fields)} fields")
    return positive_noise(fields[0], path)


def positive_noise(text, where):
    """A noise figure in uVrms from its text; anything but a positive number is an error."""
    try:
        noise = float(text)
    except ValueError:
        raise AmplitudeError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(noise) or noise <= 0:
        raise AmplitudeError(f"{where}: the noise {text} is not a positive number")
    return noise


if __name__ == "__main__":
    sys.exit(main())
