import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_DRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
RULE_VALUES = os.path.join(KIT_DRC, "rule_decks", "sg13g2_tech_default.json")

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
    "ind": (27, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# layer, kit rule name, key of its values in the kit's rule file
WIDE_RULES = [
    ("metal1", "M1.e", "M1_e"),
    ("metal1", "M1.f", "M1_f"),
    ("metal2", "M2.e", "Mn_e"),
    ("metal2", "M2.f", "Mn_f"),
    ("metal3", "M3.e", "Mn_e"),
    ("metal3", "M3.f", "Mn_f"),
    ("metal4", "M4.e", "Mn_e"),
    ("metal4", "M4.f", "Mn_f"),
    ("metal5", "M5.e", "Mn_e"),
    ("metal5", "M5.f", "Mn_f"),
    ("topmetal2", "TM2.bR", "TM2_bR"),
]

# spaces beside wide lines are searched up to this many times the largest space the layer needs
SEARCH_FACTOR = 4

CIRCLE_POINTS = 360
GRID_SCALE = 10


class MeasureError(Exception):
    pass


def read_layout(path, cell_name):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}")
    # a GDS stream opens with a HEADER record of 6 bytes
    if head != b"\x00\x06\x00\x02":
        raise MeasureError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{path}: no cell {cell_name}")
    return layout, cell


def load_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def read_rule_values():
    # The kit's deck merges its default values over the tech file's, so the defaults are what it checks.
    try:
        with open(RULE_VALUES) as stream:
            return json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"{RULE_VALUES}: cannot read the kit's rule values: {error}")


def disk(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def substrate_areas(regions, extent):
    # pwell, N+ and p tap as the kit's deck derives them
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - regions["pwell_block"] - regions["nwell"] - digisub_gap
    activ = regions["activ"]
    nplus = (activ - (regions["psd"] + regions["nsd_block"])) & pwell
    ptap = (activ & regions["psd"]) & pwell
    # a tie needs a contact under Metal1, which the kit's LU.b does not ask of its p taps
    ties = ptap.overlapping(regions["cont"] & regions["metal1"])
    return nplus, ties


def farthest_from_ties(nplus, ties):
    # The largest distance is found by bisection on the radius at which the ties, grown by
    # a disk, cover every N+ area. The disk is an inscribed polygon of 360 corners, which
    # reads at most 0.004 % high. Both regions are drawn ten times larger first, so that
    # the grid snapping of the booleans costs a tenth of a database unit instead of one.
    scale = db.ICplxTrans(GRID_SCALE, 0, False, 0, 0)
    nplus = nplus.transformed(scale)
    ties = ties.transformed(scale)
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high / GRID_SCALE


def wide_spaces(metal, wide_source, width, run, space, search):
    half = round(width / 2)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    found = metal.separation_check(wide, search, min_projection=run + 1)
    smallest = min((pair.distance() for pair in found.each()), default=None)
    violations = metal.separation_check(wide, space, min_projection=run + 1).count()
    return smallest, violations


def measure_wide_metal(regions, rules, dbu):
    figures = []
    alone = []
    total = 0
    for layer in dict.fromkeys(layer for layer, _, _ in WIDE_RULES):
        metal = regions[layer]
        wide_source = metal - regions["ind"] if layer == "topmetal2" else metal
        layer_rules = [(name, key) for rule_layer, name, key in WIDE_RULES if rule_layer == layer]
        search = SEARCH_FACTOR * max(round(rules[key] / dbu) for _, key in layer_rules)
        smallest = None
        violations = 0
        for name, key in layer_rules:
            width = round(rules[f"{key}_w"] / dbu)
            run = round(rules[f"{key}_cr"] / dbu)
            space = round(rules[key] / dbu)
            found, broken = wide_spaces(metal, wide_source, width, run, space, search)
            if found is not None and (smallest is None or found < smallest):
                smallest = found
            violations += broken
            if broken:
                print(f"note: {name}: {broken}", file=sys.stderr)
        if smallest is None:
            alone.append(f"{layer} ({search * dbu:g} um)")
        else:
            figures.append((f"{layer}_wide_space_min_um", f"{smallest * dbu:.3f}"))
        figures.append((f"{layer}_wide_space_violations", str(violations)))
        total += violations
    figures.append(("wide_space_violations", str(total)))
    if alone:
        print(f"note: no wide line with a neighbour within the search distance on {', '.join(alone)}", file=sys.stderr)
    return figures


def run_kit_drc(path, cell_name):
    with tempfile.TemporaryDirectory(prefix="layout_rules_") as folder:
        # run_drc.py takes only a name ending in .gds
        link = os.path.join(folder, "layout.gds")
        os.symlink(os.path.abspath(path), link)
        run = os.path.join(folder, "run")
        # --density_thr sets the thread count of every deck, not only the density deck.
        # Density is left out because a single cell is no density tile.
        command = [
            sys.executable, os.path.join(KIT_DRC, "run_drc.py"), f"--path={link}", f"--topcell={cell_name}",
            f"--run_dir={run}", "--mp=1", "--density_thr=1", "--no_density",
        ]
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        # run_drc.py exits 1 both on violations and on a crash, so its verdict line tells them apart
        verdict = "KLayout DRC Check Passed" in result.stdout or "KLayout DRC Check Failed" in result.stdout
        reports = [name for name in os.listdir(run) if name.endswith(".lyrdb")] if os.path.isdir(run) else []
        if not verdict or not reports:
            tail = "\n".join(result.stdout.splitlines()[-20:])
            raise MeasureError(f"the kit's DRC did not finish (exit {result.returncode}):\n{tail}")
        counts = {}
        for report in reports:
            try:
                root = ElementTree.parse(os.path.join(run, report)).getroot()
            except ElementTree.ParseError as error:
                raise MeasureError(f"the kit's DRC report {report} is unreadable: {error}")
            for item in root.iter("item"):
                rule = item.findtext("category", "").strip("'")
                counts[rule] = counts.get(rule, 0) + 1
    for rule in sorted(counts):
        print(f"note: kit DRC {rule}: {counts[rule]}", file=sys.stderr)
    return sum(counts.values())


def main():
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-metal spaces of a cell's GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--no-kit-drc", action="store_true", help="leave out the kit's DRC run")
    arguments = parser.parse_args()

    layout, cell = read_layout(arguments.gds, arguments.cell)
    dbu = layout.dbu
    regions = load_regions(layout, cell)
    if all(regions[name].is_empty() for name in METALS):
        raise MeasureError(f"{arguments.gds}: cell {arguments.cell} has no metal")
    if regions["activ"].is_empty():
        raise MeasureError(f"{arguments.gds}: cell {arguments.cell} has no active")
    rules = read_rule_values()

    figures = []
    unmeasured = []
    nplus, ties = substrate_areas(regions, db.Region(cell.bbox()))
    if nplus.is_empty():
        unmeasured.append("no N+ area outside an n-well, so LU.b has nothing to measure")
    elif ties.is_empty():
        unmeasured.append("N+ area but no substrate tie (P+ outside an n-well with a contact under Metal1)")
    else:
        figures.append(("lub_max_distance_um", f"{farthest_from_ties(nplus, ties) * dbu:.3f}"))
    figures += measure_wide_metal(regions, rules, dbu)
    if not arguments.no_kit_drc:
        figures.append(("kit_drc_violations", str(run_kit_drc(arguments.gds, arguments.cell))))

    for name, value in figures:
        print(f"{name} = {value}")
    if unmeasured:
        raise MeasureError("; ".join(unmeasured))


try:
    main()
except MeasureError as error:
    print(f"layout_rules: {error}", file=sys.stderr)
    sys.exit(1)
