import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

USAGE = """\
Counts two of the kit's layout rules on each GDS: latch-up rule LU.b (N+ Activ
outside NWell within 20 um of a contacted P+ substrate tie) and the wide-metal
spacing rules of Metal1 to Metal5 and TopMetal2.

Each file's counts are printed under its top cell's name, then the sums over
all files under the bare names, one "name = number" a line:

  gvw_cmp_lu_b_violations = 0
  ...
  lu_b_violations = 0
  wide_space_m1 = 0
  wide_space_mx = 0       (Metal2 to Metal5)
  wide_space_10um = 0     (Metal1 to Metal5, width and parallel run above 10 um)
  wide_space_tm2 = 0
  rule_violations = 0     (the sum of the lines above)

With --netlist, the layouts are those of the subcircuits in that netlist that
have a GDS of their name in --gds-dir (build/gds), so that a bench measures the
blocks its circuit is simulated from. A netlist with no such subcircuit fails.

LU.b counts N+ areas (merged polygons) with any part beyond reach of a tie.
The spacing rules count violation markers, each the merged area between two
offending edges. The exit status is 0 when every file was measured, whatever
the counts, and 2 when a file is missing or unreadable, has no single top cell,
or lacks one of the layers Activ, Cont, pSD or Metal1. Then nothing is printed
on standard output.
"""

# LAYERS
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METALS["Metal1"]}

# RULES (um)
TIE_REACH = 20.0

# The reach is drawn as an inscribed polygon of this many points, which falls
# short of the true circle by under a nanometre at 20 um.
CIRCLE_POINTS = 512

SPACING = [  # name, metals, space, width above, parallel run above
    ("wide_space_m1", ["Metal1"], 0.22, 0.3, 1.0),
    ("wide_space_mx", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("wide_space_10um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("wide_space_tm2", ["TopMetal2"], 5.0, 5.0, 50.0),
]
NAMES = ["lu_b_violations"] + [rule[0] for rule in SPACING]


class InputError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        raise InputError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)})")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    activ, psd, nwell, cont = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)

    radius = TIE_REACH / layout.dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle).merged()
    far = nplus - reach
    return nplus.interacting(far).count()


def wide_space(metal, dbu, space, width, run):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    narrow = metal - wide
    options = dict(metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1,
                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)

    # A wide line's edge, if also present in the other input of a separation
    # check, shields it from its neighbours. The wide lines are therefore
    # checked among themselves and against the narrow rest apart.
    pairs = wide.space_check(round(space / dbu), **options)
    pairs += narrow.separation_check(wide, round(space / dbu), **options)
    return pairs.polygons().merged().count()


def measure(path):
    layout, top = read(path)
    for name, layer in REQUIRED.items():
        if region(layout, top, layer).is_empty():
            raise InputError(f"{path}: no {name} ({layer[0]}/{layer[1]}) under {top.name}")

    counts = {"lu_b_violations": lu_b(layout, top)}
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    for name, layers, space, width, run in SPACING:
        counts[name] = sum(wide_space(metals[layer], layout.dbu, space, width, run) for layer in layers)
    counts["rule_violations"] = sum(counts[name] for name in NAMES)
    return top.name, counts


def drawn_cells(netlist, gds_dir):
    """The GDS files of the netlist's subcircuits that have one in gds_dir."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{netlist}: cannot read the netlist ({error})")
    names = [line.split()[1] for line in text.splitlines()
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"]
    if not names:
        raise InputError(f"{netlist}: no .subckt in the netlist")
    paths = [Path(gds_dir, f"{name}.gds") for name in dict.fromkeys(names)]
    paths = [path for path in paths if path.is_file()]
    if not paths:
        raise InputError(f"{netlist}: none of its subcircuits has a layout in {gds_dir}")
    return [str(path) for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rules.py", description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="*", help="layouts to check, for example build/gds/gvw_cmp.gds")
    parser.add_argument("--netlist", help="check the layouts of this netlist's subcircuits")
    parser.add_argument("--gds-dir", default="build/gds", help="where --netlist's layouts are")
    args = parser.parse_args(argv)
    if not args.gds and not args.netlist:
        parser.error("give layouts or --netlist")

    results = []
    try:
        paths = list(args.gds) + (drawn_cells(args.netlist, args.gds_dir) if args.netlist else [])
        for path in paths:
            cell, counts = measure(path)
            if any(cell == seen for seen, _ in results):
                raise InputError(f"{path}: top cell {cell} was already given")
            results.append((cell, counts))
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for cell, counts in results:
        for name, value in counts.items():
            print(f"{cell}_{name} = {value}")
    for name in NAMES + ["rule_violations"]:
        print(f"{name} = {sum(counts[name] for _, counts in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
