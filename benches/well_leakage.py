import argparse
import os
import re
import subprocess
import sys

import klayout.db as db

NWELL = (31, 0)
BIAS_V = 1.2
TEMPERATURES_C = (25, 125)
KIT_DIODES = (
    "dantenna", "dpantenna", "isolbox", "dpwdnw", "ddnwpsub", "schottky_nbl1",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
)

# The kit's ddnwpsub holds two diodes that carry current (douter on the area,
# douteredge0 on the perimeter) and two meant for capacitance only. The latter
# have is = 1e-25, but their breakdown term (nbv = 200, ibv left at its default)
# gives about 1 fA at 25 C, more than the junction itself, so they are printed
# apart and left out of the leakage.
CURRENT_PARTS = {"area": "douter", "perimeter": "douteredge0"}
CAPACITANCE_PARTS = ("doutcaparea", "doutcapcorner")
PARTS = list(CURRENT_PARTS.values()) + list(CAPACITANCE_PARTS)


class BenchError(Exception):
    pass


def parse_arguments():
    parser = argparse.ArgumentParser(description="NWell junction leakage from drawn NWell")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--netlist")
    parser.add_argument("--run")
    arguments = parser.parse_args()
    arguments.gds = arguments.gds or f"build/gds/{arguments.cell}.gds"
    arguments.netlist = arguments.netlist or f"build/extracted/{arguments.cell}.spice"
    arguments.run = arguments.run or f"build/benches/well_leakage/{arguments.cell}"
    return arguments


# EXTRACTED NETLIST
def extracted_diodes(path, cell):
    if not os.path.isfile(path):
        raise BenchError(f"no extracted netlist {path}")
    body = None
    complete = False
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                body = []
            elif keyword == ".ends" and body is not None:
                complete = True
                break
            elif body is not None:
                body.append(words)
    if not complete:
        raise BenchError(f"{path} holds no complete subcircuit {cell}")
    diodes = 0
    for words in body:
        name = words[0].lower()
        if name.startswith("d"):
            diodes += 1
        elif name.startswith("x") and any(word.lower() in KIT_DIODES for word in words[1:]):
            diodes += 1
    return diodes


# DRAWN NWELL
def nwell_regions(path, cell):
    if not os.path.isfile(path):
        raise BenchError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not layout.has_cell(cell):
        raise BenchError(f"{path} has no cell {cell}")
    top = layout.cell(cell)
    index = layout.find_layer(*NWELL)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    regions = [(polygon.area() * scale * scale, polygon.perimeter() * scale) for polygon in region.each()]
    if not regions:
        raise BenchError(f"{cell} draws no NWell")
    return regions


# SIMULATION
def deck_text(regions, models):
    lines = [
        "NWell to substrate junctions",
        f".lib {models}/cornerDIO.lib dio_tt",
        "* gmin across each junction would add 1.2 pA at 1.2 V, so it is set far below the junction current",
        ".option gmin=1e-24",
    ]
    for number, (area, perimeter) in enumerate(regions):
        lines.append(f"v{number} well{number} 0 {BIAS_V}")
        lines.append(f"x{number} well{number} 0 ddnwpsub ab={area:.6g}p pb={perimeter:.6g}u")
    lines.append(".control")
    for temperature in TEMPERATURES_C:
        lines.append(f"option temp={temperature}")
        lines.append("op")
        for number in range(len(regions)):
            for part in PARTS:
                lines.append(f"let {part}_{number}_{temperature} = -@d.x{number}.{part}[id]")
                lines.append(f"print {part}_{number}_{temperature}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(regions, run):
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not os.path.isfile(os.path.join(models, "cornerDIO.lib")):
        raise BenchError(f"no diode models in {models}")
    os.makedirs(run, exist_ok=True)
    deck = os.path.join(run, "well.sp")
    log = os.path.join(run, "well.log")
    with open(deck, "w") as handle:
        handle.write(deck_text(regions, models))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "well.sp"], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed, see {log}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable value in {log}: {match.group(0)}")
    currents = {}
    for temperature in TEMPERATURES_C:
        for number in range(len(regions)):
            for part in PARTS:
                key = f"{part}_{number}_{temperature}"
                if key not in values:
                    raise BenchError(f"ngspice printed no {key}, see {log}")
                currents[(part, number, temperature)] = values[key]
    return currents


def report(regions, diodes, currents):
    print(f"extracted_diodes = {diodes}")
    print(f"nwell_regions = {len(regions)}")
    print(f"nwell_area_um2 = {sum(area for area, _ in regions):.6g}")
    print(f"nwell_perimeter_um = {sum(perimeter for _, perimeter in regions):.6g}")
    print(f"bias_v = {BIAS_V}")
    for temperature in TEMPERATURES_C:
        total = 0.0
        for name, part in CURRENT_PARTS.items():
            current = sum(currents[(part, number, temperature)] for number in range(len(regions)))
            total += current
            print(f"well_{name}_leak_{temperature}c_fa = {current * 1e15:.5g}")
        print(f"well_leak_{temperature}c_fa = {total * 1e15:.5g}")
        excluded = sum(currents[(part, number, temperature)] for part in CAPACITANCE_PARTS for number in range(len(regions)))
        print(f"capacitance_diodes_{temperature}c_fa = {excluded * 1e15:.5g}")


def main():
    arguments = parse_arguments()
    try:
        diodes = extracted_diodes(arguments.netlist, arguments.cell)
        if diodes:
            raise BenchError(f"{arguments.netlist} already models {diodes} junction(s) in {arguments.cell}, so this estimate would count them twice")
        regions = nwell_regions(arguments.gds, arguments.cell)
        currents = simulate(regions, arguments.run)
    except (BenchError, OSError) as error:
        print(f"well_leakage: {error}", file=sys.stderr)
        return 1
    report(regions, diodes, currents)
    return 0


if __name__ == "__main__":
    sys.exit(main())
