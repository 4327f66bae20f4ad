import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELLS = ["sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_dlhq_1", "sg13g2_dfrbp_1"]
SIDES = ["left", "right"]
GRID_NM = 5

# LAYERS
BOUNDARY = ("prBoundary", 189, 4)
METAL1 = ("Metal1", 8, 0)
ACTIV = ("Activ", 1, 0)
CONT = ("Cont", 6, 0)
NWELL = ("NWell", 31, 0)
PSD = ("pSD", 14, 0)
NSD = ("nSD", 7, 0)
# nSD is optional because the kit library has no 7/0 layer at all, so its
# side ranges are then empty.
REQUIRED = [BOUNDARY, METAL1, ACTIV, CONT, NWELL, PSD]
SIDE_LAYERS = [METAL1, ACTIV, NWELL, PSD, NSD]
OVERHANG_LAYERS = [NWELL, PSD]


class MeasureError(Exception):
    pass


def label(layer):
    return f"{layer[0]} ({layer[1]}/{layer[2]})"


# INPUTS

def kit_file(option, relative):
    if option:
        return Path(option)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError(f"PDK_ROOT is not set, so {relative.name} cannot be found")
    return Path(pdk_root) / KIT / relative


def read_site(path):
    if not path.is_file():
        raise MeasureError(f"LEF not found: {path}")
    text = path.read_text()
    site = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite\b", text, re.M | re.S)
    if not site:
        raise MeasureError(f"{path}: no SITE CoreSite")
    size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", site.group(1))
    if not size:
        raise MeasureError(f"{path}: CoreSite has no SIZE w BY h")
    return float(size.group(1)), float(size.group(2))


def read_layout(path):
    if not path.is_file():
        raise MeasureError(f"GDS not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read GDS {path}: {error}")
    return layout


def layer_indices(layout, path):
    indices = {}
    for layer in REQUIRED + [NSD]:
        index = layout.find_layer(layer[1], layer[2])
        if index is None and layer in REQUIRED:
            raise MeasureError(f"{path}: layer {label(layer)} is missing")
        indices[layer] = index
    return indices


# SIDE PROBES

def side_ranges(region, boundary, side):
    x = boundary.left if side == "left" else boundary.right
    reach = boundary.height()
    probe = db.Region(db.Box(x - 1, boundary.bottom - reach, x + 1, boundary.top + reach))
    ranges = []
    for polygon in (region & probe).merged().each():
        box = polygon.bbox()
        ranges.append((box.bottom - boundary.bottom, box.top - boundary.bottom))
    return tuple(sorted(ranges))


def overhang(name, layer, region, boundary, side, low, high):
    # The overhang is the depth of the strip outside the side that the layer
    # fully covers over the range, so a step past the edge counts at its least.
    reach = boundary.height()
    bottom, top = boundary.bottom + low, boundary.bottom + high
    if side == "left":
        strip = db.Box(boundary.left - reach, bottom, boundary.left, top)
    else:
        strip = db.Box(boundary.right, bottom, boundary.right + reach, top)
    gaps = db.Region(strip) - region
    if gaps.is_empty():
        raise MeasureError(f"cell {name}: {label(layer)} reaches past the {side} side without end")
    if side == "left":
        return boundary.left - max(polygon.bbox().right for polygon in gaps.each())
    return min(polygon.bbox().left for polygon in gaps.each()) - boundary.right


# CELL MEASUREMENT

def measure_cell(layout, indices, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"{path}: cell {name} is missing")

    regions = {}
    for layer, index in indices.items():
        if index is None:
            regions[layer] = db.Region()
            continue
        regions[layer] = db.Region(cell.begin_shapes_rec(index)).merged()
        if layer in REQUIRED and regions[layer].is_empty():
            raise MeasureError(f"cell {name} has no {label(layer)} shapes")

    outline = list(regions[BOUNDARY].each())
    if len(outline) != 1 or not outline[0].is_box():
        raise MeasureError(f"cell {name}: {label(BOUNDARY)} is not a single box")
    boundary = outline[0].bbox()

    sides = {}
    for layer in SIDE_LAYERS:
        sides[layer] = {side: side_ranges(regions[layer], boundary, side) for side in SIDES}

    overhangs = {}
    for layer in OVERHANG_LAYERS:
        overhangs[layer] = {
            side: [overhang(name, layer, regions[layer], boundary, side, low, high)
                   for low, high in sides[layer][side]]
            for side in SIDES
        }

    return {"name": name, "boundary": boundary, "regions": regions,
            "sides": sides, "overhangs": overhangs}


def tie_contacts(cell, band, row):
    boundary = cell["boundary"]
    low, high = band
    strip = db.Region(db.Box(boundary.left, boundary.bottom + low,
                             boundary.right, boundary.bottom + high))
    activ = cell["regions"][ACTIV] & strip
    contacts = cell["regions"][CONT].inside(activ)
    if contacts.is_empty():
        raise MeasureError(f"cell {cell['name']}: no {label(CONT)} in the {row} Activ")

    boxes = []
    for polygon in contacts.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != box.height():
            raise MeasureError(f"cell {cell['name']}: {row} contact {polygon} is not a square")
        boxes.append(box)
    return {
        "offsets": sorted(box.left - boundary.left for box in boxes),
        "sizes": {box.width() for box in boxes},
        "ranges": {(box.bottom - boundary.bottom, box.top - boundary.bottom) for box in boxes},
    }


# AGREEMENT CHECKS

def differences(what, values, show):
    errors = []
    for side in SIDES:
        if len({value[side] for value in values.values()}) > 1:
            listing = "; ".join(f"{name} {show(value[side])}" for name, value in values.items())
            errors.append(f"{what} differ at the {side} side: {listing}")
    for name, value in values.items():
        if value["left"] != value["right"]:
            errors.append(f"{what} differ between the sides of {name}: "
                          f"left {show(value['left'])}, right {show(value['right'])}")
    return errors


def measure(gds, lef):
    site_width, site_height = read_site(lef)
    layout = read_layout(gds)
    dbu = layout.dbu
    indices = layer_indices(layout, gds)
    cells = [measure_cell(layout, indices, name, gds) for name in CELLS]

    def raw(value):
        return f"{value * dbu:.3f}"

    def show_ranges(ranges):
        return ", ".join(f"{raw(low)}..{raw(high)}" for low, high in ranges) or "none"

    errors = []

    # boundaries against the site
    site = round(site_width / dbu)
    height = round(site_height / dbu)
    for cell in cells:
        boundary = cell["boundary"]
        if boundary.width() % site:
            errors.append(f"cell {cell['name']}: width {raw(boundary.width())} "
                          f"is not a whole number of {raw(site)} sites")
        if boundary.height() != height:
            errors.append(f"cell {cell['name']}: height {raw(boundary.height())} "
                          f"differs from the CoreSite height {raw(height)}")

    # side ranges
    for layer in SIDE_LAYERS:
        values = {cell["name"]: cell["sides"][layer] for cell in cells}
        errors += differences(f"{label(layer)} y ranges", values, show_ranges)
    if errors:
        raise MeasureError("\n".join(errors))

    first = cells[0]["sides"]
    for layer, count, text in [(METAL1, 2, "two rails"), (ACTIV, 2, "two tie strips"),
                               (NWELL, 1, "one well")]:
        if len(first[layer]["left"]) != count:
            raise MeasureError(f"{label(layer)} at the sides: expected {text}, "
                               f"found {show_ranges(first[layer]['left'])}")
    if not first[PSD]["left"]:
        raise MeasureError(f"{label(PSD)}: none at the cell sides")

    vss_rail, vdd_rail = first[METAL1]["left"]
    ptie_activ, ntie_activ = first[ACTIV]["left"]
    for tie, rail, name in [(ptie_activ, vss_rail, "VSS"), (ntie_activ, vdd_rail, "VDD")]:
        if tie[0] < rail[0] or tie[1] > rail[1]:
            raise MeasureError(f"tie Activ {show_ranges([tie])} is not under the "
                               f"{name} rail {show_ranges([rail])}")

    # tie contacts
    rows = {"ptie": ptie_activ, "ntie": ntie_activ}
    contacts = {cell["name"]: {row: tie_contacts(cell, band, row) for row, band in rows.items()}
                for cell in cells}

    sizes = set().union(*(found["sizes"] for rows_found in contacts.values()
                          for found in rows_found.values()))
    if len(sizes) != 1:
        raise MeasureError(f"{label(CONT)} tie contacts have several sizes: "
                           + ", ".join(raw(size) for size in sorted(sizes)))
    contact_size = sizes.pop()

    contact_ranges = {}
    for row in rows:
        per_cell = {name: found[row]["ranges"] for name, found in contacts.items()}
        if any(len(ranges) != 1 for ranges in per_cell.values()) \
                or len({frozenset(ranges) for ranges in per_cell.values()}) != 1:
            listing = "; ".join(f"{name} {show_ranges(sorted(ranges))}"
                                for name, ranges in per_cell.items())
            raise MeasureError(f"{label(CONT)} {row} contact y ranges differ: {listing}")
        contact_ranges[row] = next(iter(per_cell[CELLS[0]]))

    offsets = [found[row]["offsets"] for found in contacts.values() for row in rows]
    steps = [b - a for row_offsets in offsets for a, b in zip(row_offsets, row_offsets[1:])]
    if not steps:
        raise MeasureError(f"{label(CONT)}: no row has two tie contacts, so there is no pitch")
    pitch = min(steps)
    offset = min(row_offsets[0] for row_offsets in offsets)
    for name, found in contacts.items():
        for row in rows:
            stray = [x for x in found[row]["offsets"] if (x - offset) % pitch]
            if stray:
                raise MeasureError(
                    f"{label(CONT)} {row} contacts of {name} at x "
                    + ", ".join(raw(x) for x in stray)
                    + f" are off the common pitch {raw(pitch)} from {raw(offset)}")

    # overhangs
    least = {}
    for layer in OVERHANG_LAYERS:
        least[layer] = min(value for cell in cells for side in SIDES
                           for value in cell["overhangs"][layer][side])

    return {
        "dbu": dbu,
        "cells": cells,
        "site_width": site,
        "row_height": height,
        "vss_rail": vss_rail,
        "vdd_rail": vdd_rail,
        "ptie_activ": ptie_activ,
        "ntie_activ": ntie_activ,
        "tie_contact_offset": offset,
        "tie_contact_pitch": pitch,
        "contact_size": contact_size,
        "ptie_contact": contact_ranges["ptie"],
        "ntie_contact": contact_ranges["ntie"],
        "nwell": first[NWELL]["left"][0],
        "nwell_overhang": least[NWELL],
        "psd": first[PSD]["left"],
        "psd_overhang": least[PSD],
        "nsd": first[NSD]["left"],
    }


# OUTPUT

def writer(dbu):
    def um(value):
        nm = round(value * dbu * 1000)
        return f"{round(nm / GRID_NM) * GRID_NM / 1000:.3f}"
    return um


def tcl_text(result):
    um = writer(result["dbu"])

    def pair(values):
        return "{" + " ".join(um(value) for value in values) + "}"

    def pairs(ranges):
        return "{" + " ".join(pair(values) for values in ranges) + "}"

    lines = [
        "# Generated by tech/measure_kit.py from the kit standard cells, do not edit.",
        "namespace eval dasizer::template {",
        f"    variable site_width {um(result['site_width'])}",
        f"    variable row_height {um(result['row_height'])}",
        f"    variable vss_rail {pair(result['vss_rail'])}",
        f"    variable vdd_rail {pair(result['vdd_rail'])}",
        f"    variable ptie_activ {pair(result['ptie_activ'])}",
        f"    variable ntie_activ {pair(result['ntie_activ'])}",
        f"    variable tie_contact_offset {um(result['tie_contact_offset'])}",
        f"    variable tie_contact_pitch {um(result['tie_contact_pitch'])}",
        f"    variable contact_size {um(result['contact_size'])}",
        f"    variable ptie_contact {pair(result['ptie_contact'])}",
        f"    variable ntie_contact {pair(result['ntie_contact'])}",
        f"    variable nwell {pair(result['nwell'])}",
        f"    variable nwell_overhang {um(result['nwell_overhang'])}",
        f"    variable psd {pairs(result['psd'])}",
        f"    variable psd_overhang {um(result['psd_overhang'])}",
        f"    variable nsd {pairs(result['nsd'])}",
        "    variable measured_cells {" + " ".join(CELLS) + "}",
        "}",
    ]
    return "\n".join(lines) + "\n"


DESIGN = """\
dasizer cells are drawn on the row of the IHP SG13G2 standard cells, so they
abut kit cells without spacing. A row is one prBoundary high and is divided
into CoreSite sites, and every cell is a whole number of sites wide. VSS and
VDD run as Metal1 rails along the bottom and top edges of the cell, centred on
the edge so that they merge with the rails of the rows below and above.

The substrate and well ties sit under the rails. Each is a strip of Activ
across the full cell width with a row of contacts, in pSD under VSS and in
NWell under VDD. Every cell ties its own substrate and well, so no tap cells
are needed in the rows.

NWell and pSD reach past the left and right sides of the cell and merge with
the neighbours. The kit cells do not all reach equally far, so the template
takes the least overhang that all measured cells meet. A new cell then reaches
no further past its sides than any of those kit cells.
"""

MEASUREMENT = """\
The script reads the kit's sg13g2_stdcell GDS and takes the site from the
CoreSite SIZE in the standard-cell LEF (the technology LEF defines no site).
It probes every cell only on the left and right edges of its prBoundary
(189/4). Inner edges are not measured, because wells and implants have notches
inside some cells (the NWell inside sg13g2_dlhq_1 dips below its level at the
sides).

The run fails when any y range differs between the cells or between the two
sides of one cell, when a tie contact is off the common pitch, and when the
GDS is missing or unreadable or lacks a cell or a layer. Values are rounded to the 5 nm grid. The
files were generated with:

```
$PYTHON_EXE tech/measure_kit.py
```
"""


def markdown_text(result):
    um = writer(result["dbu"])

    def span(values):
        return f"{um(values[0])} to {um(values[1])}"

    def spans(ranges):
        return ", ".join(span(values) for values in ranges) or "none"

    def table(header, rows):
        lines = ["| " + " | ".join(header) + " |",
                 "|" + "|".join("---" for _ in header) + "|"]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        return "\n".join(lines)

    template = table(["Variable", "Value", "Measured as"], [
        ["site_width", um(result["site_width"]), "CoreSite width"],
        ["row_height", um(result["row_height"]), "prBoundary height"],
        ["vss_rail", span(result["vss_rail"]), "Metal1 (8/0) at the bottom"],
        ["vdd_rail", span(result["vdd_rail"]), "Metal1 (8/0) at the top"],
        ["ptie_activ", span(result["ptie_activ"]), "Activ (1/0) under VSS"],
        ["ntie_activ", span(result["ntie_activ"]), "Activ (1/0) under VDD"],
        ["tie_contact_offset", um(result["tie_contact_offset"]),
         "first tie contact from the left edge"],
        ["tie_contact_pitch", um(result["tie_contact_pitch"]), "tie contact x pitch"],
        ["contact_size", um(result["contact_size"]), "Cont (6/0) square"],
        ["ptie_contact", span(result["ptie_contact"]), "Cont (6/0) under VSS"],
        ["ntie_contact", span(result["ntie_contact"]), "Cont (6/0) under VDD"],
        ["nwell", span(result["nwell"]), "NWell (31/0)"],
        ["nwell_overhang", um(result["nwell_overhang"]), "least NWell overhang"],
        ["psd", spans(result["psd"]), "pSD (14/0)"],
        ["psd_overhang", um(result["psd_overhang"]), "least pSD overhang"],
        ["nsd", spans(result["nsd"]), "nSD (7/0)"],
    ])

    rows = []
    for cell in result["cells"]:
        sites = cell["boundary"].width() // result["site_width"]
        for side in SIDES:
            sides, overhangs = cell["sides"], cell["overhangs"]
            rows.append([
                cell["name"], str(sites), side,
                spans(sides[METAL1][side]),
                spans(sides[ACTIV][side]),
                spans(sides[NWELL][side]),
                ", ".join(um(value) for value in overhangs[NWELL][side]),
                spans(sides[PSD][side]),
                ", ".join(um(value) for value in overhangs[PSD][side]),
                spans(sides[NSD][side]),
            ])
    sides = table(["Cell", "Sites", "Side", "Metal1", "Activ", "NWell", "NWell overhang",
                   "pSD", "pSD overhang", "nSD"], rows)

    return (
        "<!-- Generated by tech/measure_kit.py, do not edit. -->\n"
        "# Row template\n\n"
        + DESIGN + "\n"
        "## Template\n\n"
        "All values are in um. The y values are taken from the bottom edge of the\n"
        "cell and the x values from its left edge. Each variable is defined in the\n"
        "dasizer::template namespace.\n\n"
        + template + "\n\n"
        "## Measured sides\n\n"
        "Each cell is listed with its width in sites and the y ranges it has at each\n"
        "side. The overhangs are given per y range, in the same order.\n\n"
        + sides + "\n\n"
        "## Measurement\n\n"
        + MEASUREMENT
    )


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Measure the row template of the kit standard cells.")
    parser.add_argument("--gds", help="GDS to read instead of the kit's sg13g2_stdcell.gds")
    parser.add_argument("--lef", help="LEF with the CoreSite instead of the kit's sg13g2_stdcell.lef")
    parser.add_argument("--tcl", default=str(ROOT / "tcl" / "template.tcl"), help="Tcl file to write")
    parser.add_argument("--md", default=str(ROOT / "doc" / "template.md"), help="Markdown note to write")
    args = parser.parse_args()

    try:
        gds = kit_file(args.gds, Path("gds/sg13g2_stdcell.gds"))
        lef = kit_file(args.lef, Path("lef/sg13g2_stdcell.lef"))
        result = measure(gds, lef)
        print(f"measure_kit: site from CoreSite in {lef}")
    except MeasureError as error:
        for line in str(error).splitlines():
            print(f"measure_kit: {line}", file=sys.stderr)
        return 1

    for path, text in [(Path(args.tcl), tcl_text(result)), (Path(args.md), markdown_text(result))]:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"measure_kit: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
