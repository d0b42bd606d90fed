#!/usr/bin/env python3
"""Extraction of a drawn block with parallel devices merged, for simulation of the whole chain.

Magic extracts the GDS with every coupling capacitance and writes parallel units as one
device with M, so the current-source arrays and dummies cost one device each in ngspice.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract all
ext2spice cthresh 0
ext2spice merge conservative
ext2spice format ngspice
ext2spice -o {netlist}
quit -noprompt
"""


class ExtractError(Exception):
    pass


def schematic_ports(schematic, cell):
    """Port names of the cell's .subckt line, continuation lines included."""
    text = Path(schematic).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise ExtractError(f"{schematic}: no .subckt {cell}")
    return match.group(1).replace("\n+", " ").split()


def wrap(flat, cell, ports):
    """The flat netlist as a subcircuit with the schematic's ports, comments dropped.

    Dummies with every terminal on one net are dropped, as LVS drops them, because they carry
    no signal and a shorted resistor would read as a poly resistor without noise.
    """
    body = []
    nets = set()
    for line in flat.splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*") or line.lower().startswith((".end", ".subckt", ".ends")):
            continue
        fields = line.replace("#", "_").split()
        terminals = fields[1:next((i for i, field in enumerate(fields) if "=" in field or field.startswith("sky130_")),
                                  len(fields))]
        if fields[0].upper().startswith("X") and len(set(terminals)) == 1:
            continue
        body.append(" ".join(fields))
        nets.update(fields[1:])
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractError(f"ports {', '.join(missing)} are on no extracted device")
    return "\n".join([f"* {cell}, extracted by layout/extract.py with parallel devices merged",
                      f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("output")
    options = parser.parse_args(argv)

    output = Path(options.output)
    work = output.parent / f"{options.cell}.work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = SCRIPT.format(gds=Path(options.gds).resolve(), cell=options.cell, netlist="flat.spice")
    (work / "extract.tcl").write_text(script)

    try:
        ports = schematic_ports(options.schematic, options.cell)
        with open(work / "magic.log", "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=work,
                           stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True, timeout=600)
        flat = work / "flat.spice"
        if not flat.is_file():
            raise ExtractError(f"{flat}: Magic wrote no netlist (see {work}/magic.log)")
        output.write_text(wrap(flat.read_text(), options.cell, ports))
    except (ExtractError, OSError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    print(f"{output}: {options.cell} with {len(ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
