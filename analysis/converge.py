#!/usr/bin/env python3
"""Convergence check of the chain figure: the chain run again at each corner with half the time
step and reltol ten times tighter, which must move the 125 kHz amplitude by less than 0.3 dB."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplitude  # noqa: E402

LIMIT_DB = 0.3
TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
OPTIONS = re.compile(r"^\.option seed=(\S+)(.*)$", re.M)


class ConvergeError(Exception):
    pass


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ConvergeError(f"cannot read the time '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def finer(deck):
    """The deck with half the time step and reltol ten times tighter."""
    tran = TRAN.search(deck)
    if not tran:
        raise ConvergeError("the chain deck has no .tran line of four fields")
    step, stop, start, largest = tran.groups()
    deck = deck[: tran.start()] + f".tran {seconds(step) / 2:g} {stop} {start} {seconds(largest) / 2:g}" + deck[tran.end():]

    options = OPTIONS.search(deck)
    if not options:
        raise ConvergeError("the chain deck has no '.option seed=' line from the sign-off header")
    rest = options.group(2)
    reltol = re.search(r"reltol=(\S+)", rest)
    value = float(reltol.group(1)) if reltol else 1e-3
    rest = re.sub(r"\s*reltol=\S+", "", rest)
    return deck[: options.start()] + f".option seed={options.group(1)}{rest} reltol={value / 10:g}" + deck[options.end():]


def fine_run(run, init, folder):
    """Copy of one normal chain run, rerun with the finer deck; returns the ngspice process."""
    folder.mkdir(parents=True)
    for item in run.iterdir():
        if item.is_file() and item.name != "chain_out.txt":
            shutil.copy(item, folder / item.name)
    (folder / "run.sp").write_text(finer((run / "run.sp").read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                            stderr=subprocess.STDOUT), log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="the sign-off configuration")
    parser.add_argument("--bench", default="chain", help="the chain bench, chain or chain433")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="corners, with commas between them")
    parser.add_argument("--folder", default="build/converge")
    options = parser.parse_args(argv)

    folder = Path(options.folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    corners = [corner for corner in options.corners.split(",") if corner]
    normal_out = folder / "normal"

    lines = []
    failed = False
    try:
        subprocess.run(["signoff", "sim", options.config, options.bench, "--corner", ",".join(corners), "--samples", "0",
                        "-j", str(len(corners)), "--out", str(normal_out)], check=True)
        init = normal_out / "spice"
        if not (init / ".spiceinit").is_file():
            raise ConvergeError(f"{init}/.spiceinit: missing after the normal runs")

        normal = {}
        started = {}
        for corner in corners:
            run = normal_out / "spec" / options.bench / corner
            for needed in (run / "run.sp", run / "chain_out.txt"):
                if not needed.is_file():
                    raise ConvergeError(f"{needed}: missing after the normal run")
            normal[corner] = amplitude.fit(*amplitude.read_waveform(run / "chain_out.txt"), reference=2e-6)[0]
            started[corner] = fine_run(run, init, folder / "fine" / corner)

        for corner in corners:
            process, log = started[corner]
            code = process.wait()
            log.close()
            output = folder / "fine" / corner / "chain_out.txt"
            if code != 0 or not output.is_file():
                raise ConvergeError(f"{output.parent}: the finer run failed (exit {code})")
            fine = amplitude.fit(*amplitude.read_waveform(output), reference=2e-6)[0]
            change = 20 * math.log10(fine / normal[corner])
            verdict = "within" if abs(change) < LIMIT_DB else "outside"
            failed |= verdict == "outside"
            lines.append(f"{corner}: normal {normal[corner] * 1e6:.2f} uVp, finer (half step, reltol / 10) "
                         f"{fine * 1e6:.2f} uVp, change {change:+.3f} dB, {verdict} the {LIMIT_DB} dB limit")
    except (ConvergeError, amplitude.AmplitudeError, subprocess.CalledProcessError) as error:
        print(f"converge: {error}", file=sys.stderr)
        return 1

    report = "\n".join(lines) + "\n"
    (folder / "result.txt").write_text(report)
    print(report, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
