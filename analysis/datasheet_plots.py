#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the runs of make datasheet."""

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

from waveform import WaveformError, read_columns

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
WAKE_SHOWN_US = 100

# bench, carrier (MHz), input pin and picture of each band's S11
S11_BANDS = (
    ("s11", 868, "rf_in", "s11.png"),
    ("s11_433", 433.92, "rf_433", "s11_433.png"),
)

# bench, printed figure, scale and unit of the wake-up table
WAKE_FIGURES = (
    ("wake", "rail_rise_us", 1e3, "ns"),
    ("wake", "clock_gate_lag_ns", 1, "ns"),
    ("wake", "clear_us", 1, "us"),
    ("wake", "fs_bias_held_us", 1, "us"),
    ("wake", "fs_bias_fall_us", 1, "us"),
    ("wake", "fs_bb_fall_us", 1, "us"),
    ("wake", "t_ready_us", 1, "us"),
    ("wake", "rail_at_clear_frac", 1, ""),
    ("wake", "count_at_clear", 1, ""),
    ("wake", "idd_active_ua", 1, "uA"),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner):
    """The one folder of a bench at a corner under any signoff sim output below runs."""
    matches = sorted(runs.glob(f"*/spec/{bench}/{corner}"))
    if not matches:
        raise PlotError(f"no run of {bench} at {corner} under {runs}")
    if len(matches) > 1:
        listed = ", ".join(str(match) for match in matches)
        raise PlotError(f"more than one run of {bench} at {corner}: {listed}")
    return matches[0]


def printed_figure(folder, name):
    """A figure that the deck or its post printed as 'name = number', exactly once."""
    # a measure prints its interval after the value
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s+\S+=.*)?\s*$")
    values = []
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = pattern.match(line)
            if match:
                values.append(float(match.group(1)))
    if len(values) != 1:
        raise PlotError(f"{folder}: {name} printed {len(values)} times, expected once")
    return values[0]


def vectors(path, count):
    """Time and the `count` value columns of a wrdata file with one shared time axis."""
    try:
        data = read_columns(path, 2 * count, least=10)
    except WaveformError as error:
        raise PlotError(str(error)) from None
    time = data[:, 0]
    for pair in range(1, count):
        if not np.array_equal(data[:, 2 * pair], time):
            raise PlotError(f"{path}: vector {pair + 1} has its own axis")
    return time, [data[:, 2 * pair + 1] for pair in range(count)]


def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a 64-colour palette keeps line plots near a quarter of their full-colour size
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_output(runs, out):
    folder = run_folder(runs, "chain", "tt")
    amplitude = printed_figure(folder, "vout_uvp")
    time, (level,) = vectors(folder / "chain_out.txt", 1)

    window = (time >= 4e-6) & (time <= 14e-6)
    if not np.any(window):
        raise PlotError(f"{folder / 'chain_out.txt'}: nothing between 4 and 14 us")
    baseline = np.mean(level[window])
    figure, axes = new_figure()
    axes.plot(time * 1e6, (level - baseline) * 1e6, color="tab:blue", linewidth=0.8)
    axes.axvspan(4, 14, color="0.92", zorder=0, label="fit window")
    axes.axvline(2, color="0.4", linestyle=":", linewidth=1, label="keying starts")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out - mean from 4 to 14 us (uV)")
    axes.set_title(f"Output at -55 dBm, tt: {amplitude:.1f} uVp at 125 kHz")
    axes.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "output_55dbm.png")


def plot_s11(runs, out, bench, carrier, pin, name):
    figure, axes = new_figure()
    lowest = 0.0
    for corner in CORNERS:
        folder = run_folder(runs, bench, corner)
        at_carrier = printed_figure(folder, "s11_db")
        frequency, (s11,) = vectors(folder / "s11_sweep.txt", 1)
        if not frequency[0] <= carrier * 1e6 <= frequency[-1]:
            raise PlotError(f"{folder / 's11_sweep.txt'}: the sweep misses {carrier:g} MHz")
        lowest = min(lowest, np.min(s11))
        axes.plot(frequency / 1e6, s11, color=CORNER_COLOURS[corner],
                  label=f"{corner}, {at_carrier:.1f} dB at {carrier:g} MHz")
    axes.axvline(carrier, color="0.3", linestyle=":", linewidth=1)
    axes.axhline(-6, color="0.3", linestyle="--", linewidth=1, label="limit, -6 dB")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title(f"Input reflection at {pin}")
    axes.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axes.set_ylim(min(-24, 6 * np.floor(lowest / 6)), 0)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / name)


def plot_noise(runs, out):
    folder = run_folder(runs, "noise", "tt")
    total = printed_figure(folder, "vn_out_uvrms")
    frequency, (density,) = vectors(folder / "noise_density.txt", 1)

    figure, axes = new_figure()
    axes.loglog(frequency, density * 1e9, color="tab:blue")
    axes.axvspan(117e3, 133e3, color="tab:orange", alpha=0.3,
                 label=f"117 to 133 kHz, {total:.1f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise density, tt, rf_in terminated in 50 Ohm")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "noise_density.png")


def plot_wake(runs, out):
    folder = run_folder(runs, "wake", "tt")
    time, lines = vectors(folder / "wake_trace.txt", 7)
    en, rail, rail_good, fs_bias, fs_bb, ready, level = lines
    supply = np.max(en)
    microseconds = time * 1e6
    shown = microseconds <= WAKE_SHOWN_US

    figure, (upper, lower) = new_figure(2, heights=[3, 2])
    traces = (("en", en), ("vdd_seq", rail), ("rail_good", rail_good),
              ("fs_bias", fs_bias), ("fs_bb", fs_bb), ("ready", ready))
    places = []
    for place, (name, line) in enumerate(reversed(traces)):
        upper.plot(microseconds[shown], line[shown] / supply + 1.4 * place, linewidth=1)
        places.append((1.4 * place + 0.5, name))
    upper.set_yticks([position for position, _ in places], [name for _, name in places], fontsize=8)
    upper.set_title("Wake-up from power-down, tt, no RF input")
    upper.grid(alpha=0.3, axis="x")

    lower.plot(microseconds[shown], level[shown] * 1e3, color="tab:blue", linewidth=1)
    lower.set_ylabel("out (mV)")
    lower.set_xlabel("time (us)")
    lower.set_xlim(microseconds[0], WAKE_SHOWN_US)
    lower.grid(alpha=0.3)
    save(figure, out / "wake.png")


def transfer_curves(path):
    """Input power and one or more output columns, named by a '#' header line if there is one."""
    names = None
    columns = None
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if names is None:
                names = text[1:].split()
            continue
        columns = len(text.split())
        break
    if columns is None or columns < 2:
        raise PlotError(f"{path}: expected input power and at least one output column")
    try:
        data = read_columns(path, columns, least=2)
    except WaveformError as error:
        raise PlotError(str(error)) from None

    if names is not None and len(names) == columns:
        labels = [name.removesuffix("_uvp") for name in names[1:]]
    elif names is not None:
        raise PlotError(f"{path}: the header names {len(names)} columns, the data has {columns}")
    else:
        labels = [f"column {index}" for index in range(2, columns + 1)]
    return data[:, 0], list(zip(labels, data[:, 1:].T))


def plot_transfer(path, out, carrier, pin, name):
    if not path.is_file():
        raise PlotError(f"{path}: transfer data not found")
    power, curves = transfer_curves(path)

    figure, axes = new_figure()
    for label, amplitude in curves:
        if np.any(amplitude <= 0):
            raise PlotError(f"{path}: an output amplitude of {label} is not positive")
        axes.semilogy(power, amplitude, color=CORNER_COLOURS.get(label), marker="o", markersize=3,
                      label=label if len(curves) > 1 else None)
    axes.axhline(113, color="0.3", linestyle="--", linewidth=1, label="113 uVp")
    axes.axvline(-55, color="0.3", linestyle=":", linewidth=1, label="-55 dBm")
    axes.set_xlabel(f"input power at {pin} (dBm)")
    axes.set_ylabel("125 kHz output (uVp)")
    axes.set_title(f"Output amplitude against input power, {carrier:g} MHz")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / name)


def wake_table(runs):
    """Each wake figure at the three corners, with its least and greatest."""
    print(f"{'figure':34} {'unit':>4} " + " ".join(f"{corner:>9}" for corner in CORNERS)
          + f" {'min':>9} {'max':>9}")
    for bench, name, scale, unit in WAKE_FIGURES:
        values = [scale * printed_figure(run_folder(runs, bench, corner), name) for corner in CORNERS]
        cells = " ".join(f"{value:9.4g}" for value in values)
        print(f"{bench + '.' + name:34} {unit:>4} {cells} {min(values):9.4g} {max(values):9.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"),
                        help="folder holding the signoff sim outputs (default build/datasheet)")
    parser.add_argument("--out", type=Path, default=Path("doc/pictures"),
                        help="folder for the PNG files (default doc/pictures)")
    parser.add_argument("--transfer", type=Path,
                        help="868 MHz model: input power (dBm) and output amplitude (uVp) columns, "
                             "one a curve")
    parser.add_argument("--transfer-433", type=Path,
                        help="433.92 MHz model, in the format of --transfer")
    args = parser.parse_args(argv)
    transfers = (
        ("--transfer", args.transfer, 868, "rf_in", "transfer.png"),
        ("--transfer-433", args.transfer_433, 433.92, "rf_433", "transfer_433.png"),
    )

    try:
        if not args.runs.is_dir():
            raise PlotError(f"{args.runs}: no such folder")
        if not args.out.is_dir():
            raise PlotError(f"{args.out}: no such folder")
        for _, path, *_ in transfers:
            if path is not None and not path.is_file():
                raise PlotError(f"{path}: transfer data not found")
        plot_output(args.runs, args.out)
        for band in S11_BANDS:
            plot_s11(args.runs, args.out, *band)
        plot_noise(args.runs, args.out)
        plot_wake(args.runs, args.out)
        for option, path, carrier, pin, name in transfers:
            if path is not None:
                plot_transfer(path, args.out, carrier, pin, name)
            else:
                print(f"transfer: no {option} given, {name} not drawn")
        wake_table(args.runs)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
