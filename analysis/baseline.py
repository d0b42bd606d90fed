#!/usr/bin/env python3
"""Settling of the receiver after ready: the largest distance of a signal from its final value.

The final value comes from a fit of everything after ready to a constant plus one
decaying exponential, with the time constant searched on a logarithmic grid. The
first vector of the file is the output (printed in uV), the second is ready, and
each further vector is judged in percent of its own final value. With --until, only the
samples up to that time are read, so that a run may go on past the listening window.
"""

import argparse
import math
import sys

import numpy as np

from waveform import WaveformError, read_columns

FIT_POINTS = 4000
TAU_GRID = 80


class BaselineError(Exception):
    pass


def read_vectors(path, count, until=None):
    """The `count` vectors of an ngspice wrdata file, as (time, value) pairs, up to `until`."""
    try:
        data = read_columns(path, 2 * count, least=10)
    except WaveformError as error:
        raise BaselineError(str(error)) from None
    time = data[:, 0]
    for pair in range(count):
        if not np.array_equal(data[:, 2 * pair], time):
            raise BaselineError(f"{path}: vector {pair + 1} has its own time axis")
    if until is not None:
        if time[-1] < until:
            raise BaselineError(f"{path}: the run ends at {time[-1]:.4g} s, before --until {until:.4g} s")
        kept = time <= until
        data = data[kept]
        time = data[:, 0]
    return time, [data[:, 2 * pair + 1] for pair in range(count)]


def ready_time(time, ready):
    """First time that ready rises through half its final level and stays above it."""
    level = ready[-1] / 2
    if ready[-1] <= 0.5 or np.all(ready > level):
        raise BaselineError("ready never rises during the run")
    below = np.nonzero(ready <= level)[0]
    last = below[-1]
    if last + 1 >= len(time):
        raise BaselineError("ready never rises during the run")
    t0, t1 = time[last], time[last + 1]
    v0, v1 = ready[last], ready[last + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def final_value(time, value, start):
    """Constant of the best fit of value(t >= start) to f + c exp(-(t - start) / tau)."""
    span = time[-1] - start
    if span <= 0:
        raise BaselineError("nothing to fit after ready")
    grid = np.linspace(start, time[-1], FIT_POINTS)
    samples = np.interp(grid, time, value)
    offset = grid - start

    best = (math.inf, samples[-1])
    for tau in np.geomspace(span / 2000, 2 * span, TAU_GRID):
        matrix = np.column_stack([np.ones_like(grid), np.exp(-offset / tau)])
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        residual = float(np.sum((matrix @ solution - samples) ** 2))
        if residual < best[0]:
            best = (residual, float(solution[0]))
    return best[1]


def worst_distance(time, value, start):
    """Largest |value - final| from start to the end, with the fitted final value."""
    final = final_value(time, value, start)
    after = time >= start
    return float(np.max(np.abs(value[after] - final))), final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata file: output, ready, then the --also vectors")
    parser.add_argument("--also", action="append", default=[], help="name of a further vector, judged in percent")
    parser.add_argument("--until", type=float, help="last time in seconds to read, the end of the listening window")
    options = parser.parse_args(argv)

    try:
        time, vectors = read_vectors(options.waveform, 2 + len(options.also), options.until)
        start = ready_time(time, vectors[1])
        output_error, _ = worst_distance(time, vectors[0], start)
        shares = []
        for name, vector in zip(options.also, vectors[2:]):
            distance, final = worst_distance(time, vector, start)
            if final == 0:
                raise BaselineError(f"{name}: final value is zero, so no share can be given")
            shares.append((name, 100 * distance / abs(final)))
    except BaselineError as error:
        print(f"baseline: {error}", file=sys.stderr)
        return 1

    print(f"baseline_err_uv = {output_error * 1e6:.4g}")
    for name, share in shares:
        print(f"{name}_err_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
