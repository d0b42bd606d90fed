#!/usr/bin/env python3
"""Records on the envelope model: output against input power, and a 4 kbps wake-up pattern."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))

import amplitude  # noqa: E402
import waveform  # noqa: E402
import envelope  # noqa: E402
import fit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SUBCARRIER_HZ = 125e3
EDGE_S = 50e-9

# transfer: the chain's keying and fit window
TRANSFER_DBM = np.arange(-70, -29, 2)
KEYING_START_S = 2e-6
FIT_START_S = 4e-6

# pattern: 4 kbps manchester, a 1 then 0 chip for a 1, each chip 125 us of keyed or quiet
# carrier. 8 bits of preamble, then a 24-bit wake-up word
BIT_S = 250e-6
PREAMBLE = "10101010"
WORD = "110100111000101101100101"
LEAD_S = 200e-6
PATTERN_STEP_S = 20e-9

# the model is silent, so the output noise density of the noise bench at the same corner is
# added to its output, drawn from a fixed seed
NOISE_SEED = 7
SEARCH_FLOOR_DBM = -80
SEARCH_CEILING_DBM = -40


class RecordError(Exception):
    pass


def corner_parameters(fit_folder, band):
    parameters = {}
    for corner in CORNERS:
        path = Path(fit_folder) / corner / "model_parameters.txt"
        parameters[corner] = envelope.read_parameters(path, band)
    return parameters


def transfer(parameters, folder):
    rows = []
    for power in TRANSFER_DBM:
        vpk = float(fit.source_amplitude(power))
        source = f"venv env 0 pulse(0 {vpk:.9g} {KEYING_START_S} 50n 50n 3.95u 8u)"
        time, value = envelope.simulate(folder, f"transfer_{-power}", parameters, source, 14e-6, 5e-9)
        rows.append((power, amplitude.fit(time, value, start=FIT_START_S, reference=KEYING_START_S)[0]))
    return rows


def chips(bits):
    return "".join("10" if bit == "1" else "01" for bit in bits)


def pattern_source(vpk, bits):
    """Envelope of the manchester chips, each keyed at 125 kHz with 50 ns edges."""
    chip_s = BIT_S / 2
    points = [(0.0, 0.0)]
    for index, chip in enumerate(chips(bits)):
        if chip != "1":
            continue
        start = LEAD_S + index * chip_s
        stop = start + chip_s
        period = 1 / SUBCARRIER_HZ
        edge = start
        while edge < stop - EDGE_S:
            fall = min(edge + period / 2, stop)
            points += [(edge, 0.0), (edge + EDGE_S, vpk), (fall - EDGE_S, vpk), (fall, 0.0)]
            edge += period
    points.append((LEAD_S + len(bits) * BIT_S + 50e-6, 0.0))
    text = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    return f"venv env 0 pwl({text})"


def chip_amplitudes(time, value, bits):
    """125 kHz amplitude of each chip from I and Q over its middle 100 us."""
    chip_s = BIT_S / 2
    grid = np.arange(time[0], time[-1], PATTERN_STEP_S)
    samples = np.interp(grid, time, value)
    result = []
    for index in range(2 * len(bits)):
        start = LEAD_S + index * chip_s + 12.5e-6
        inside = (grid >= start) & (grid < start + 100e-6)
        angle = 2 * math.pi * SUBCARRIER_HZ * grid[inside]
        level = samples[inside] - samples[inside].mean()
        in_phase = 2 * np.mean(level * np.sin(angle))
        quadrature = 2 * np.mean(level * np.cos(angle))
        result.append(math.hypot(in_phase, quadrature))
    return np.array(result)


def decode(amplitudes):
    """A plain stand-in for the correlator: each bit is the larger of its two chips."""
    return "".join("1" if amplitudes[2 * k] > amplitudes[2 * k + 1] else "0"
                   for k in range(len(amplitudes) // 2))


def read_density(path):
    """Frequency and output noise density (V/rtHz) that the noise bench writes."""
    try:
        data = waveform.read_columns(path, 2, least=20)
    except waveform.WaveformError as error:
        raise RecordError(str(error)) from None
    if np.any(data[:, 1] <= 0):
        raise RecordError(f"{path}: a density is not positive")
    return data[:, 0], data[:, 1]


def shaped_noise(count, step, frequency, density, seed):
    """Gaussian noise of `count` samples at `step` whose one-sided density follows the given
    curve, interpolated in log frequency and held at its ends."""
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.normal(0.0, 1.0, count))
    bins = np.fft.rfftfreq(count, step)
    shape = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), density)
    # unit white noise has a one-sided density of sqrt(2 step), so each bin is scaled to the curve
    return np.fft.irfft(spectrum * shape / math.sqrt(2 * step), count)


def pattern_run(parameters, folder, power, noise_density):
    bits = PREAMBLE + WORD
    vpk = float(fit.source_amplitude(power))
    stop = LEAD_S + len(bits) * BIT_S + 50e-6
    time, value = envelope.simulate(folder, f"pattern_{-power}", parameters, pattern_source(vpk, bits),
                                    stop, PATTERN_STEP_S)
    clean = chip_amplitudes(time, value, bits)
    on_chips = np.array([clean[2 * k + (0 if bit == "1" else 1)] for k, bit in enumerate(bits)])

    grid = np.arange(time[0], time[-1], PATTERN_STEP_S)
    extra = shaped_noise(grid.size, PATTERN_STEP_S, *noise_density, NOISE_SEED)
    noisy = np.interp(grid, time, value) + extra
    received = decode(chip_amplitudes(grid, noisy, bits))
    errors = sum(a != b for a, b in zip(received, bits))
    return on_chips.min(), errors


def pattern(parameters, folder, noise_density):
    """Bit errors at -55 dBm and the weakest power that decodes, in 1 dB steps.

    From -55 dBm the search steps down while the pattern decodes; where -55 dBm does not
    decode, it steps up until the pattern does.
    """
    at_55 = pattern_run(parameters, folder, -55, noise_density)
    if at_55[1]:
        for power in range(-54, SEARCH_CEILING_DBM + 1):
            smallest, errors = pattern_run(parameters, folder, power, noise_density)
            if not errors:
                return at_55, (power, smallest, errors)
        raise RecordError(f"the pattern did not decode up to {SEARCH_CEILING_DBM} dBm, the end of the search")
    weakest = (-55, *at_55)
    for power in range(-56, SEARCH_FLOOR_DBM - 1, -1):
        smallest, errors = pattern_run(parameters, folder, power, noise_density)
        if errors:
            return at_55, weakest
        weakest = (power, smallest, errors)
    raise RecordError(f"the pattern still decoded at {SEARCH_FLOOR_DBM} dBm, the end of the search")


def read_noise(path):
    """The output noise in uVrms from 117 to 133 kHz that the noise bench printed in its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read the noise bench's log: {error}") from None
    values = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith("vn_out_uvrms =")]
    if len(values) != 1:
        raise RecordError(f"{path}: expected one vn_out_uvrms line, found {len(values)}")
    try:
        return amplitude.positive_noise(values[0], path)
    except amplitude.AmplitudeError as error:
        raise RecordError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["transfer", "pattern"])
    parser.add_argument("fit_folder", help="the modelfit runs, one folder per corner")
    parser.add_argument("--band", choices=envelope.BANDS, default="868",
                        help="carrier band in MHz that the fit and the noise runs were made in")
    parser.add_argument("--out", required=True, help="text file of the record")
    parser.add_argument("--work", default="build/model/records", help="folder for the model runs")
    parser.add_argument("--noise", help="the noise bench's runs, one folder per corner (pattern only)")
    args = parser.parse_args(argv)

    work = Path(args.work) / args.band
    try:
        parameters = corner_parameters(args.fit_folder, args.band)
        lines = []
        if args.record == "transfer":
            lines.append("# input_dbm " + " ".join(f"{corner}_uvp" for corner in CORNERS))
            results = {corner: transfer(parameters[corner], work / corner) for corner in CORNERS}
            for index, power in enumerate(TRANSFER_DBM):
                values = " ".join(f"{results[corner][index][1] * 1e6:.5g}" for corner in CORNERS)
                lines.append(f"{power} {values}")
        else:
            lines.append("# corner noise_uvrms at_m55_smallest_bit_uvp at_m55_bit_errors weakest_decoding_dbm "
                         "weakest_smallest_bit_uvp ratio_at_weakest")
            if args.noise is None:
                raise RecordError("the pattern needs the noise bench's runs (--noise)")
            ratios = []
            for corner in CORNERS:
                density = read_density(Path(args.noise) / corner / "noise_density.txt")
                noise = read_noise(Path(args.noise) / corner / "run.log")
                at_55, weakest = pattern(parameters[corner], work / corner, density)
                ratio = weakest[1] * 1e6 / noise
                ratios.append(ratio)
                lines.append(f"{corner} {noise:.4g} {at_55[0] * 1e6:.5g} {at_55[1]} {weakest[0]} "
                             f"{weakest[1] * 1e6:.5g} {ratio:.4g}")
            # the largest ratio that any corner needed to decode, and that plus 1 dB
            needed = max(ratios)
            lines.append(f"# largest ratio at a weakest decoding power {needed:.4g} ({20 * math.log10(needed):.3f} dB); "
                         f"plus 1 dB {needed * 10 ** 0.05:.4g} ({20 * math.log10(needed) + 1:.3f} dB)")
    except (envelope.ModelError, amplitude.AmplitudeError, RecordError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
