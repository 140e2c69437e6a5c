"""Centroids of the capacitor groups of a drawn integrator, from Magic's extraction."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUPPLIES = {"VSS", "VDD", "None"}
GENERATED = re.compile(r"^a_.*#$")

EXTRACT = """gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
extract no all
extract do local
extract all
quit -noprompt
"""


class ExtractionError(RuntimeError):
    pass


def parse_ext(text):
    """Unit positions in um and plate nets of every MIM in a flat .ext file."""
    scale = None
    units = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("scale "):
            fields = line.split()
            if len(fields) != 4:
                raise ExtractionError(f"line {number}: garbled scale line")
            scale = float(fields[3]) * 1e-8
        if not line.startswith("device ") or MIM not in line:
            continue
        if scale is None:
            raise ExtractionError(f"line {number}: device before the scale line")
        fields = line.split()
        try:
            x = (int(fields[3]) + int(fields[5])) / 2 * scale
            y = (int(fields[4]) + int(fields[6])) / 2 * scale
            size = (fields[7], fields[8])
            nets = [field.strip('"') for field in fields[10:] if field.startswith('"')]
        except (IndexError, ValueError) as error:
            raise ExtractionError(f"line {number}: garbled device line") from error
        if len(nets) != 2 or not size[0].startswith("w=") or not size[1].startswith("l="):
            raise ExtractionError(f"line {number}: garbled device line")
        units.append({"x": x, "y": y, "size": size, "nets": nets})
    if scale is None:
        raise ExtractionError("no scale line")
    return units


def parse_netlist(text):
    """Plate nets and size of every MIM in a SPICE netlist, in the form that groups takes."""
    units = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3] != MIM or not fields[0].lower().startswith("x"):
            continue
        size = tuple(sorted(field for field in fields[4:] if field.startswith(("w=", "l="))))
        if len(size) != 2:
            raise ExtractionError(f"garbled netlist line: {line}")
        units.append({"x": 0.0, "y": 0.0, "size": size, "nets": fields[1:3]})
    return units


def sizes(named):
    return sorted(len(members) for members in named.values())


def groups(units):
    """Capacitors, the unit capacitors joined by a shared plate; dummies on a supply are left out."""
    if not units:
        raise ExtractionError("no MIM capacitor in the extraction")
    size = Counter(unit["size"] for unit in units).most_common(1)[0][0]
    array = [unit for unit in units if unit["size"] == size]
    xs = [u["x"] for u in array]
    ys = [u["y"] for u in array]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)

    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    active = [u for u in array if not SUPPLIES.intersection(u["nets"])]
    for unit in active:
        a, b = unit["nets"]
        parent[find(a)] = find(b)

    found = {}
    for unit in active:
        found.setdefault(find(unit["nets"][0]), []).append(unit)
    named = {}
    for members in found.values():
        nets = {net for unit in members for net in unit["nets"]}
        labels = sorted(net.lower() for net in nets if not GENERATED.match(net))
        if not labels:
            raise ExtractionError("a capacitor group has no labelled net")
        named["_".join(labels)] = members
    return centre, named


def parts(named):
    """Each capacitor's units split by the plate that they do not share (int1's unit 4 from
    units 1 to 3), named by the capacitor and the number of units."""
    split = {}
    for name, members in named.items():
        found = {}
        for unit in members:
            found.setdefault(frozenset(unit["nets"]), []).append(unit)
        if len(found) < 2:
            continue
        counts = [len(units) for units in found.values()]
        if len(set(counts)) != len(counts):
            raise ExtractionError(f"capacitor {name} splits into parts of equal size, which can't be paired")
        for units in found.values():
            split[f"{name}_{len(units)}u"] = units
    return split


def partner(name):
    swap = {"p": "n", "n": "p"}
    return "_".join(part[:-1] + swap.get(part[-1], part[-1]) for part in name.split("_"))


def offsets(centre, named, split=None):
    """Each capacitor's centroid offset from the array's centre, and the midpoint's of each p
    and n pair of capacitors and of their parts."""
    cx, cy = centre

    def centroid(members):
        return (sum(u["x"] for u in members) / len(members) - cx,
                sum(u["y"] for u in members) / len(members) - cy)

    figures = {}
    worst = 0.0
    pairs = 0
    for kind, table in (("", named), ("part_", split or {})):
        at = {name: centroid(members) for name, members in table.items()}
        for name, (dx, dy) in sorted(at.items()):
            figures[f"{kind}offset_um_{name}"] = math.hypot(dx, dy)
            # a part of three units in an even array can't sit on the centre, so parts
            # count only through their pairs
            if not kind and len(table[name]) > 1:
                worst = max(worst, math.hypot(dx, dy))
        for name in sorted(at):
            other = partner(name)
            if kind and other not in at:
                raise ExtractionError(f"part {name} has no partner {other}")
            if other == name or other not in at or name > other:
                continue
            mx = (at[name][0] + at[other][0]) / 2
            my = (at[name][1] + at[other][1]) / 2
            figures[f"{kind}pair_um_{name}"] = math.hypot(mx, my)
            worst = max(worst, math.hypot(mx, my))
            pairs += not kind
    if pairs == 0:
        raise ExtractionError("no p and n pair of capacitor groups")
    figures["groups"] = len(named)
    figures["pairs"] = pairs
    figures["parts"] = len(split or {})
    figures["offset_um"] = worst
    return figures


def extract(gds, cell, work):
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(EXTRACT.format(gds=os.path.abspath(gds), cell=cell))
    with open(os.path.join(work, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       timeout=600, check=True)
    path = os.path.join(work, f"{cell}_flat.ext")
    if not os.path.exists(path):
        raise ExtractionError(f"Magic wrote no {cell}_flat.ext")
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m revsd.centroid")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    if not os.path.exists(args.gds):
        print(f"error: there is no file {args.gds}", file=sys.stderr)
        return 1
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        centre, named = groups(parse_ext(extract(args.gds, args.cell, work)))
        split = parts(named)
        # the groups must be those of the netlist that sign-off simulates
        if netlist:
            with open(netlist) as handle:
                expected = groups(parse_netlist(handle.read()))[1]
            for found, wanted in ((named, expected), (split, parts(expected))):
                if sizes(found) != sizes(wanted):
                    raise ExtractionError(f"groups of {sizes(found)} units, the netlist has {sizes(wanted)}")
        figures = offsets(centre, named, split)
    except (ExtractionError, subprocess.SubprocessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
