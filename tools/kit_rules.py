#!/usr/bin/env python3
"""Latch-up and wide-line spacing check"""
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# The values and derived layers follow the SG13G2 Layout Rules, section 4.2
# (Special Layer Configuration), section 5.16 (Metal1), section 5.17
# (Metal(n=2-5)), section 5.25 (TopMetal2) and section 7.2.2 (Additional Rules
# for Substrate and NWell Ties).
TIE_DISTANCE = 20.0
DISK_SIDES = 256

# rule, layer, width above, run above, space
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for metal in range(2, 6):
    SPACING_RULES += [(f"M{metal}.e", f"Metal{metal}", 0.39, 1.0, 0.24),
                      (f"M{metal}.f", f"Metal{metal}", 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "IND.drawing"] + [f"{layer}.drawing" for layer in dict.fromkeys(rule[1] for rule in SPACING_RULES)]


class CheckError(Exception):
    pass


def kit_maps():
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    return [tech / "sg13g2.lyp", tech / "sg13g2.map"]


def read_properties(path):
    """Layer name to (layer, datatype) from a KLayout layer properties file"""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read layer map {path}: {error}")
    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name", "").strip()
        match = re.match(r"(\d+)/(\d+)", properties.findtext("source", "").strip())
        if name and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    return layers


def read_stream_map(path):
    """Layer name to (layer, datatype) from a stream layer map, drawing purpose only"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read layer map {path}: {error}")
    layers = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise CheckError(f"layer map {path} line {number} is not 'name types layer datatype': {line.strip()!r}")
        if "NET" in fields[1].split(","):
            layers[f"{fields[0]}.drawing"] = (int(fields[2]), int(fields[3]))
    return layers


def read_layer_maps(paths):
    layers = {}
    for path in paths:
        print(f"reading layer map {path}")
        text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
        found = read_properties(path) if text.lstrip().startswith("<") else read_stream_map(path)
        for name, source in found.items():
            if name in layers and layers[name] != source:
                raise CheckError(f"layer maps disagree on {name}: {layers[name]} and {source}")
            layers[name] = source
    missing = [name for name in LAYERS if name not in layers]
    if missing:
        raise CheckError(f"layer maps lack {', '.join(missing)}")
    return {name: layers[name] for name in LAYERS}


def read_top(path, top_name):
    if not Path(path).is_file():
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        listed = ", ".join(names[:3]) + (", ..." if len(names) > 3 else "")
        raise CheckError(f"{len(tops)} top cells in {path} ({listed}), pick one with --top")
    return layout, tops[0]


def flat_region(layout, top, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    # Truncate the vertices onto the grid inside the circle so that the halo
    # never reaches beyond the limit, at the cost of flagging up to 1.5 nm
    # early between them.
    points = [db.Point(int(radius * math.cos(2 * math.pi * step / DISK_SIDES)),
                       int(radius * math.sin(2 * math.pi * step / DISK_SIDES)))
              for step in range(DISK_SIDES)]
    return db.Polygon(points)


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def check_latchup(layout, top, regions):
    dbu = layout.dbu

    # derive wells and actives
    extent = db.Region(top.bbox())
    pwell = extent - regions["NWell.drawing"] - regions["PWell.block"]
    nplus = regions["Activ.drawing"] - (regions["pSD.drawing"] + regions["nSD.block"])
    nplus_fet = nplus & pwell
    ties = regions["Activ.drawing"] & regions["pSD.drawing"] & pwell
    print(f"LU.b: {plural(nplus_fet.count(), 'N+ Activ area')} in PWell, {plural(ties.count(), 'substrate tie')}")

    # grow ties by the limit
    halo = ties.merged().minkowski_sum(disk(TIE_DISTANCE / dbu)).merged() if not ties.is_empty() else db.Region()
    far = (nplus_fet - halo).merged()

    for polygon in far.each():
        area = polygon.area() * dbu * dbu
        print(f"violation LU.b Activ at {box_text(polygon.bbox(), dbu)}: "
              f"{area:.3f} um2 of N+ Activ farther than {TIE_DISTANCE:g} um from a substrate tie")
    return far.count()


def parallel_run(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0
    direction = first.p2 - first.p1
    ends = sorted(((point - first.p1).sprod(direction) / length for point in (second.p1, second.p2)))
    return max(0, min(length, ends[1]) - max(0, ends[0]))


def check_spacing(layout, rule, layer, width, run, space, metal, inductor):
    dbu = layout.dbu

    # TopMetal2 inside IND is exempt from TM2.bR.
    lines = metal - inductor if layer == "TopMetal2" else metal

    # keep lines wider than the limit
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)

    # Measure without shielding, because the wide line's own edges would
    # otherwise hide a neighbour that is wide as well. Two wide neighbours
    # then come out twice, once from each side, so pairs are reported once.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    seen = set()
    for pair in pairs.each():
        key = tuple(sorted([str(pair.first), str(pair.second)]))
        if key in seen:
            continue
        seen.add(key)
        print(f"violation {rule} {layer} at {box_text(pair.bbox(), dbu)}: space {pair.distance() * dbu:.3f} um "
              f"beside a line wider than {width:g} um, run {parallel_run(pair) * dbu:.3f} um, limit {space:g} um")
    return len(seen)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks LU.b and the wide-line spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("-t", "--top", help="top cell, needed when the GDS has several")
    parser.add_argument("--layer-map", action="append", metavar="FILE",
                        help="KLayout .lyp or stream .map file, may repeat (default: the kit's sg13g2.lyp and sg13g2.map)")
    args = parser.parse_args(argv)

    try:
        # read layers and layout
        layers = read_layer_maps(args.layer_map or kit_maps())
        print(f"reading {args.gds}")
        layout, top = read_top(args.gds, args.top)
        print(f"top cell {top.name}, {layout.dbu:g} um database unit")
        regions = {name: flat_region(layout, top, source) for name, source in layers.items()}
        for name, source in layers.items():
            print(f"{name} {source[0]}/{source[1]}: {regions[name].count()} shapes")

        # run each rule
        counts = {"LU.b": check_latchup(layout, top, regions)}
        for rule, layer, width, run, space in SPACING_RULES:
            print(f"checking {rule} on {layer}")
            counts[rule] = check_spacing(layout, rule, layer, width, run, space,
                                         regions[f"{layer}.drawing"], regions["IND.drawing"])
    except (CheckError, RuntimeError) as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        print("KIT RULES NOT RUN")
        return 2

    # summarize
    for rule, count in counts.items():
        print(f"{rule}: {'clean' if count == 0 else plural(count, 'violation')}")
    total = sum(counts.values())
    print(f"KIT RULES {'PASS' if total == 0 else 'FAIL, ' + plural(total, 'violation')}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
