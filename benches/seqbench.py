#!/usr/bin/env python3
"""Sequencer RTL benches in Icarus, printed as the figures failures and reset_unknowns."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
DESIGN = ["rtl/wur_seq.sv"]
# the always-on block's clock gate, which both testbenches drive the sequencer through
MODELS = ["rtl/tb/wur_aon_gate_model.sv"]


class BenchError(Exception):
    pass


class Bench:
    def __init__(self, top, source, counts):
        self.top = top
        self.sources = DESIGN + MODELS + [source]
        self.counts = counts
        self.marker = f"end of {top}"


BENCHES = [
    Bench("wur_seq_tb", "rtl/tb/wur_seq_tb.sv", ["failures"]),
    Bench("wur_seq_reset_tb", "rtl/tb/wur_seq_reset_tb.sv", ["unknown outputs", "differing trials"]),
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_logged(command, log, folder):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return result.returncode


def compile_bench(bench, folder):
    image = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}.compile.log"
    sources = [str(ROOT / source) for source in bench.sources]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", bench.top, "-o", str(image)] + sources
    if run_logged(command, log, folder) != 0 or not image.is_file():
        sys.stderr.write(log.read_text())
        raise BenchError(f"{bench.top} did not compile, see {log}")
    return image


def run_bench(bench, image, folder):
    log = folder / f"{bench.top}.log"
    code = run_logged([tool("vvp"), "-n", str(image)], log, folder)
    lines = log.read_text().splitlines()
    for line in lines:
        if line.startswith(("FAIL", "UNKNOWN", "DIFFERS")):
            print(f"{bench.top}: {line}", file=sys.stderr)
    if code != 0:
        raise BenchError(f"{bench.top} exited with code {code}, see {log}")
    if bench.marker not in lines:
        raise BenchError(f"{bench.top} ended without its completion line, see {log}")
    return parse_counts(bench, lines[: lines.index(bench.marker)], log)


def parse_counts(bench, lines, log):
    counts = {}
    for name in bench.counts:
        pattern = re.compile(rf"{re.escape(name)}:\s*(\S*)")
        found = [match for match in map(pattern.fullmatch, lines) if match]
        if len(found) != 1:
            raise BenchError(f"{bench.top}: {len(found)} lines of '{name}' in {log}, expected one")
        if not found[0].group(1).isdigit():
            raise BenchError(f"{bench.top}: unreadable count '{found[0].group(0)}' in {log}")
        counts[name] = int(found[0].group(1))
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args()

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results = {}
        for bench in BENCHES:
            image = compile_bench(bench, folder)
            results.update(run_bench(bench, image, folder))
    except (BenchError, OSError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    # reset trials that differ from trial 0 count as failed checks
    print(f"failures = {results['failures'] + results['differing trials']}")
    print(f"reset_unknowns = {results['unknown outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
