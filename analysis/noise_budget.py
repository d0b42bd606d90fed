#!/usr/bin/env python3
"""Output noise of an ngspice .noise run of the macro, grouped by the source it comes from.

Reads the `print all` listing of the noise2 plot and the netlist of the same run. The drawn
cells (wur_det, wur_bbamp) are extracted, so their devices are named by the extractor; each
is put in its group by its model, size and the nets on its terminals. Every other element is
grouped by its hand-written instance name. An element that fits no group stops the script.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from noise_listing import ListingError, contributors

DEVICE = re.compile(r"sky130_fd_pr__(\w+)")
PARAMETER = re.compile(r"(\w+)=(\S+)")

BIAS_GROUPS = {
    "vb line": ("xmvb", "xrvb", "xrvbs", "xmpvb", "xmpvbc", "xmvbfs", "xmvbdm"),
    "nb reference": ("xmref", "xmsw", "xmswdm"),
    "pb line": ("xmnp", "xmnpc", "xmpref"),
}


class BudgetError(Exception):
    pass


def read_cell(netlist, name):
    """Instances of one subcircuit: name -> (nets, device, parameters)."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0] in "xX":
            lines.append(words)
    if not lines:
        raise BudgetError(f"{netlist}: no instances of subcircuit {name}")
    cell = {}
    for words in lines:
        device = next((DEVICE.match(word).group(1) for word in words if DEVICE.match(word)), None)
        if device is None:
            continue
        at = next(index for index, word in enumerate(words) if DEVICE.match(word))
        parameters = {key: value for key, value in PARAMETER.findall(" ".join(words[at + 1:]))}
        cell[words[0].lower()] = (words[1:at], device, parameters)
    return cell


def detector_group(nets, device, cell):
    if device.startswith("cap"):
        return None
    if device == "pfet_01v8_lvt":
        return "replica followers" if nets[1] == "vb" else "detector follower"
    if device == "pfet_01v8":
        return "detector current source" if nets[0] == "det_p" else "replica current sources"
    if device.startswith("res"):
        if "vb" in nets:
            return "Rg"
        inner = nets[1] if nets[0] == "vdd" else nets[0]
        for other_nets, other_device, _ in cell.values():
            if other_device == "pfet_01v8" and other_nets[2] == inner:
                return "detector current source" if other_nets[0] == "det_p" else "replica current sources"
    raise BudgetError(f"wur_det: no group for {device} on {' '.join(nets)}")


def amplifier_group(nets, device, parameters, cell):
    if device.startswith("cap"):
        return None
    drain, gate, source = nets[0], nets[1], nets[2]
    pair_sources = {other[0][2] for other in cell.values() if other[1] == "nfet_01v8_lvt" and other[0][1] == "det_p"}
    if device == "nfet_01v8_lvt":
        if source in pair_sources and gate != "nb":
            return "op-amp input pair"
        if gate == "nb":
            return "op-amp common-gate buffers"
    if device == "pfet_01v8_lvt":
        return "op-amp mirror load"
    if device == "pfet_01v8" and "out" in (drain, source) and gate not in ("fs_bb",):
        if float(parameters.get("w", 0)) >= 2:
            return "op-amp output device"
    if device == "nfet_01v8" and gate == "nb":
        if "out" in (drain, source):
            return "op-amp output sinks"
        if drain in pair_sources or source in pair_sources:
            return "op-amp tail"
        return "op-amp common-gate sinks"
    if device.startswith("res"):
        return "R1" if float(parameters["l"]) < 30 else "R2"
    if device in ("nfet_01v8", "pfet_01v8"):
        return "op-amp hold switch"
    raise BudgetError(f"wur_bbamp: no group for {device} on {' '.join(nets)}")


def group_of(element, cells):
    """Group of one element of the listing, such as m.xdut.xcore.xdet.x1.msky130_fd_pr__pfet_01v8_lvt."""
    kind, _, path = element.partition(".")
    parts = path.split(".")
    if parts[0] == "xref":
        return "chip reference"
    if parts[0] == "xboard":
        return "source and inductor"
    if parts[0] == "rload" or kind == "rload":
        return "correlator load"
    if parts[:2] != ["xdut", "xcore"] or len(parts) < 4:
        raise BudgetError(f"no group for {element}")
    block, instance = parts[2], parts[3]
    if block == "xdet":
        nets, device, _ = cells["wur_det"][instance]
        return detector_group(nets, device, cells["wur_det"])
    if block == "xbb":
        nets, device, parameters = cells["wur_bbamp"][instance]
        return amplifier_group(nets, device, parameters, cells["wur_bbamp"])
    if block == "xbias":
        for group, names in BIAS_GROUPS.items():
            if instance in names:
                return group
        return "bias, other"
    names = {"xlna": "RF amplifier", "xmatch": "match, pins and trim", "xaon": "always-on control"}
    if block in names:
        return names[block]
    raise BudgetError(f"no group for {element}")


def budget(listing, netlist):
    ranked, _ = contributors(listing)
    text = Path(listing).read_text()
    match = re.search(r"^onoise_total\s*=\s*(\S+)$", text, re.MULTILINE)
    total = float(match.group(1))
    cells = {name: read_cell(netlist, name) for name in ("wur_det", "wur_bbamp")}
    groups = {}
    for element, value in ranked:
        if element.startswith("onoise_total"):
            continue
        group = group_of(element.lower(), cells)
        if group is None:
            if value > 0:
                raise BudgetError(f"{element}: a capacitor with noise {value}")
            continue
        groups[group] = groups.get(group, 0.0) + value * value
    return total, groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="+", help="folder of a noise run, holding noise_contrib.txt and cells.spice")
    options = parser.parse_args(argv)

    results = {}
    try:
        for run in options.run:
            folder = Path(run)
            results[folder.name] = budget(folder / "noise_contrib.txt", folder / "cells.spice")
    except (ListingError, BudgetError, KeyError, OSError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1

    names = sorted({group for _, groups in results.values() for group in groups},
                   key=lambda group: -max(groups.get(group, 0) for _, groups in results.values()))
    print(f"{'source (uVrms at out, 117 to 133 kHz)':40}" + "".join(f"{name:>16}" for name in results))
    for group in names:
        cells = []
        for total, groups in results.values():
            power = groups.get(group, 0.0)
            cells.append(f"{math.sqrt(power) * 1e6:8.2f} {100 * power / total**2:5.1f}%")
        print(f"{group:40}" + "".join(f"{cell:>16}" for cell in cells))
    print(f"{'total':40}" + "".join(f"{total * 1e6:8.2f}{'':8}" for total, _ in results.values()))
    print(f"{'sum of the groups':40}" + "".join(
        f"{math.sqrt(sum(groups.values())) * 1e6:8.2f}{'':8}" for _, groups in results.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
