#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py  Substrate tie reach and wide-line spacing on a GDS
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

try:
    import klayout.db as kdb
except ImportError:
    kdb = None

# ---------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)
METALS    = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---------------------------------------------------------------------------
# Rule values in um
# ---------------------------------------------------------------------------
# From "SG13G2 Layout Rules", Rev. 0.4 (libs.doc/doc/SG13G2_os_layout_rules.pdf),
# sections 7.2.2 (LU.b), 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n=2-5) (Mn.e, Mn.f)
# and 5.25 TopMetal2 (TM2.bR).
TIE_REACH     = 20.0
CIRCLE_POINTS = 256

# name, layer, width above, parallel run above, least space
SPACING_RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]

MARKERS_SHOWN = 20


class RulesError(Exception):
    pass


# ---------------------------------------------------------------------------
# Layout input
# ---------------------------------------------------------------------------

def read_top(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RulesError(f"{path}: empty file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: can't be read as a layout ({error})") from None

    tops = layout.top_cells()
    names = ", ".join(sorted(cell.name for cell in tops)) or "none"
    if top_name:
        if not layout.has_cell(top_name):
            raise RulesError(f"{path}: no cell {top_name} (top cells: {names})")
        cell = layout.cell(top_name)
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RulesError(f"{path}: {len(tops)} top cells ({names}), name one with --top")

    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um_to_dbu(layout, value):
    return int(round(value / layout.dbu))


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def tie_reach_markers(layout, cell, reach_um=TIE_REACH):
    activ = flat_region(layout, cell, ACTIV)
    nwell = flat_region(layout, cell, NWELL)
    psd = flat_region(layout, cell, PSD)
    not_n = psd + flat_region(layout, cell, NSD_BLOCK)

    outside_well = activ - nwell
    n_plus = outside_well - not_n
    n_plus.merge()
    ties = (outside_well & psd).overlapping(flat_region(layout, cell, CONT))

    # square reach first
    # Sizing by 0.7 r reaches at most 0.99 r, at square or cut corners, so
    # what it covers is in reach. Only what is left goes through the round
    # reach, which is slow over thousands of ties.
    radius = um_to_dbu(layout, reach_um)
    left = n_plus - ties.sized(int(0.7 * radius))

    # round reach
    # The circle is a 256-gon with its corners on the radius, so the reach is
    # short of 20 um by at most 2 nm between corners.
    far = kdb.Region()
    if not left.is_empty():
        near_ties = ties.interacting(left.sized(radius))
        far = left
        if not near_ties.is_empty():
            circle = kdb.Polygon.ellipse(kdb.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
            far = left - near_ties.minkowski_sum(circle)
    far.merge()
    summary = f"{n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties"
    return list(far.each()), summary


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def wide_parts(metal, width_dbu):
    # An opening by half the width drops a line of exactly that width and
    # keeps one a unit wider, so the half must be a whole number of units.
    if width_dbu % 2:
        raise RulesError(f"a width of {width_dbu} database units can't be halved exactly")
    half = width_dbu // 2
    return metal.sized(-half).sized(half)


def spacing_markers(layout, cell, layer_name, width_um, run_um, space_um):
    metal = flat_region(layout, cell, METALS[layer_name])
    if metal.is_empty():
        return [], f"no {layer_name}"
    wide = wide_parts(metal, um_to_dbu(layout, width_um))
    wide.merge()

    # Shielding stays off. The wide parts' sides lie on the metal's own sides,
    # and with shielding on they hide a wide neighbour, so two wide lines too
    # close would pass.
    pairs = metal.separation_check(
        wide, um_to_dbu(layout, space_um), False, kdb.Metrics.Projection,
        None, um_to_dbu(layout, run_um) + 1, None, False)

    # two wide lines facing each other give the same gap twice
    gaps = pairs.polygons()
    gaps.merge()
    summary = f"{metal.count()} {layer_name} shapes, {wide.count()} wider than {width_um:g} um"
    return list(gaps.each()), summary


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def measure(path, top_name=None):
    layout, cell = read_top(path, top_name)
    results = [("LU.b", *tie_reach_markers(layout, cell))]
    for name, layer_name, width, run, space in SPACING_RULES:
        results.append((name, *spacing_markers(layout, cell, layer_name, width, run, space)))
    return layout, results


def report(layout, results):
    failed = 0
    for name, markers, summary in results:
        print(f"{name} = {len(markers)}", flush=True)
        print(f"rules.py: {name}: {summary}", file=sys.stderr)
        for polygon in markers[:MARKERS_SHOWN]:
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"rules.py: {name} at ({box.left:.3f}, {box.bottom:.3f}; "
                  f"{box.right:.3f}, {box.top:.3f}) um", file=sys.stderr)
        if len(markers) > MARKERS_SHOWN:
            print(f"rules.py: {name}: {len(markers) - MARKERS_SHOWN} more", file=sys.stderr)
        failed += len(markers)
    return failed


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    if kdb is None:
        print("rules.py: no klayout Python module in this interpreter", file=sys.stderr)
        return 2
    try:
        layout, results = measure(args.gds, args.top)
    except (RulesError, RuntimeError) as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    return 1 if report(layout, results) else 0


if __name__ == "__main__":
    sys.exit(main())
