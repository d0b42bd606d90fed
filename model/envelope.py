"""Runs the envelope model in ngspice on a given envelope and reads its output."""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "ellwakerx_env.osdi"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")

PARAMETERS = ("k_conv", "p_comp", "f_det", "r1", "r2", "c1", "f_loop", "q_loop", "v_out")
BANDS = ("868", "433")


class ModelError(Exception):
    pass


def run_deck(folder, name, lines):
    """Writes NAME.sp in folder, runs ngspice on it, fails on any ngspice error, and returns
    the figures printed as 'name = value'."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"{name}: ngspice exited with {status} (see {log})")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise ModelError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def read_parameters(path, band=None):
    """The parameter file that model/bench.py writes: a name and a value a line, and the band
    that they were fitted in. With `band` given, the file must name that band."""
    values = {}
    fitted_band = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "band":
            if len(fields) != 2 or fields[1] not in BANDS or fitted_band is not None:
                raise ModelError(f"{path}:{number}: not a band line of {', '.join(BANDS)}: {line!r}")
            fitted_band = fields[1]
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise ModelError(f"{path}:{number}: not a parameter line: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    if band is not None and fitted_band != band:
        found = f"the {fitted_band} MHz band" if fitted_band else "no band"
        raise ModelError(f"{path}: {found}, not the {band} MHz band (make modelfit)")
    return values


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    return f".model envelope ellwakerx_env ({values})"


def simulate(folder, name, parameters, source, stop, step):
    """Runs the model with `source` (an ngspice line driving node env) into the correlator
    load and returns time and v(out)."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing (make model)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = [
        f"ellwakerx envelope model, {name}",
        ".control", f"pre_osdi {OSDI}", ".endc",
        model_card(parameters),
        source,
        "nmodel env out 0 envelope",
        "rload out 0 2meg",
        "cload out 0 10p",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control", "run", f"wrdata {name}_out.txt v(out)", ".endc",
    ]
    run_deck(folder, name, lines)
    try:
        data = np.loadtxt(folder / f"{name}_out.txt")
    except (OSError, ValueError) as error:
        raise ModelError(f"{name}: no waveform ({error})") from None
    if data.ndim != 2 or data.shape[0] < 10 or data[-1, 0] < stop * 0.999:
        raise ModelError(f"{name}: the waveform ends short of {stop:.3g} s")
    return data[:, 0], data[:, 1]
