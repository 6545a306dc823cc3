#!/usr/bin/env python3
"""rules: the project's own measure of two IHP SG13G2 rules on a GDS, each figure printed beside its limit.

Usage: python3 layout/rules.py FILE.gds [TOPCELL]
Exit 0 when every measured figure is within its limit, 1 when one is not, 2 on a missing file, an unreadable or
garbled GDS, a missing top cell, a cell with nothing to measure for any rule, or any other error. A rule with nothing
to measure is printed as such, never as met.

Layers (GDS layer/datatype) as the kit's deck reads them, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/
rule_decks/layers_def.drc, named as in tech/sg13g2.lyp (the metals also as in tech/sg13g2.map): Activ 1/0,
pSD 14/0, nSD.block 7/21, NWell 31/0, PWell.block 46/21, DigiSub 60/0, IND 27/0, Metal1 8/0, Metal2 10/0,
Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0.

LU.b, "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie" 20 um (tech/drc/docs/main_rules.md,
rule_decks/feol/7_2_latchup.drc), with the derivations of tech/drc/ihp-sg13g2.drc:
    pwell    = extent - PWell.block - NWell - DigiSub's edge
    nact_fet = Activ - (pSD + nSD.block), inside pwell          (the N+ area)
    ptap     = Activ & pSD, inside pwell                        (the substrate tie)
The kit flags only an N+ area that no part of reaches the ties grown by 20 um; here the figure is the farthest
point of any N+ area from the nearest tie. The ties are grown by a disc (Minkowski sum with a polygon inscribed in
the circle, so never more than the true disc) and the radius is bisected until every N+ area is covered; the figure
is that radius, at most 7 database units (7 nm in a 1 nm GDS) above the true farthest distance.

Wide-metal spacing (rule texts as in tech/drc/docs/main_rules.md, limits from rule_decks/sg13g2_tech_default.json):
    M1.e   0.22 um  Metal1 beside a line wider than 0.3 um over a parallel run of more than 1.0 um
    M1.f   0.60 um  Metal1, wider than 10 um, run more than 10 um           (both beol/5_16_metal1.drc)
    Mn.e   0.24 um  Metal2 to Metal5, wider than 0.39 um, run more than 1.0 um
    Mn.f   0.60 um  Metal2 to Metal5, wider than 10 um, run more than 10 um (both beol/5_17_metaln.drc)
    TM2.bR 5.0 um   TopMetal2, wider than 5 um outside IND, run more than 50 um (beol/5_25_topmetal2.drc)
As in those decks, the wide part is the layer sized in and out by half the width, and the space is the separation
between the layer and its wide part where one edge projects on the other by more than the run. The figure is the
smallest such separation within a reach (2 um; 20 um on TopMetal2), printed as ">= reach" where none is nearer.
TM2.bR is one of the deck's recommended rules, run unless it is given no_recommended.
"""
import math
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "PWell.block": (46, 21),
          "DigiSub": (60, 0), "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
LU_B_UM = 20.0
# (figure, layer, wider than um, run more than um, limit um, reach um)
SPACE_RULES = [("m1_e", "Metal1", 0.3, 1.0, 0.22, 2.0), ("m1_f", "Metal1", 10.0, 10.0, 0.6, 2.0)]
for _n in range(2, 6):
    SPACE_RULES += [(f"m{_n}_e", f"Metal{_n}", 0.39, 1.0, 0.24, 2.0), (f"m{_n}_f", f"Metal{_n}", 10.0, 10.0, 0.6, 2.0)]
SPACE_RULES.append(("tm2_br", "TopMetal2", 5.0, 50.0, 5.0, 20.0))
DISC_ERROR_DBU = 2    # the disc's polygon lies at most 2 database units (2 nm) inside its circle
BISECT_DBU = 5        # bisection stops within 5 database units


class InputError(Exception):
    """A file, cell or layout that can't be measured: exit 2."""


def load(path, topname):
    """The layout and the cell to measure."""
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise InputError(f"cannot read {path}: {e.strerror}")
    if head != b"\x00\x06\x00\x02":   # every GDS opens with a HEADER record
        raise InputError(f"{path} is not a GDS file")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise InputError(f"{path}: unreadable GDS: {e}")
    if topname:
        cell = ly.cell(topname)
        if cell is None:
            raise InputError(f"{path} has no cell {topname}")
        return ly, cell
    tops = ly.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells: name the one to measure")
    return ly, tops[0]


def region(ly, cell, name):
    """The merged shapes of one layer in the cell and everything below it."""
    index = ly.find_layer(*LAYERS[name])
    r = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    r.merge()
    return r


def disc(radius_dbu):
    """A polygon inscribed in the circle of the given radius about the origin, at most DISC_ERROR_DBU inside it."""
    n = max(64, math.ceil(math.pi / math.acos(1 - DISC_ERROR_DBU / radius_dbu)))
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * i / n)),
                                round(radius_dbu * math.sin(2 * math.pi * i / n))) for i in range(n)])


def lu_b(ly, cell):
    """The farthest point of any N+ area outside NWell from the nearest substrate tie, in um; None with no N+ area,
    inf with no tie."""
    activ, psd = region(ly, cell, "Activ"), region(ly, cell, "pSD")
    digisub = region(ly, cell, "DigiSub")
    pwell = (db.Region(cell.bbox()) - region(ly, cell, "PWell.block") - region(ly, cell, "NWell")
             - (digisub - digisub.sized(-1)))
    nact = (activ - (psd + region(ly, cell, "nSD.block"))) & pwell
    ptap = (activ & psd) & pwell
    if nact.is_empty():
        return None
    if ptap.is_empty():
        return math.inf
    pieces = ptap.decompose_convex_to_region()   # no holes: their Minkowski sums are quick

    def covered(r_dbu):
        return (nact - pieces.minkowski_sum(disc(r_dbu))).is_empty()

    # a lower bound: the farthest N+ corner from the tie edges; the farthest point may still lie inside an area
    edges = list(ptap.edges().each())
    corners = [q for poly in nact.each() for h in range(-1, poly.holes())
               for q in (poly.each_point_hull() if h < 0 else poly.each_point_hole(h))]
    lo = max(min(e.euclidian_distance(q) for e in edges) for q in corners)
    step = BISECT_DBU
    while not covered(lo + step):   # widen until covered (by 1 um, then doubling), then bisect
        lo, step = lo + step, max(2 * step, round(1 / ly.dbu))
    hi = lo + step
    while hi - lo > BISECT_DBU:
        mid = 0.5 * (lo + hi)
        lo, hi = (lo, mid) if covered(mid) else (mid, hi)
    return hi * ly.dbu


def wide_space(ly, cell, layer, wider_um, run_um, reach_um):
    """The smallest space beside a part of the layer wider than wider_um over a parallel run of more than run_um,
    in um; None with no such wide part, inf with no space within reach_um."""
    metal = region(ly, cell, layer)
    half = round(0.5 * wider_um / ly.dbu)
    wide = (metal - region(ly, cell, "IND") if layer == "TopMetal2" else metal).sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, round(reach_um / ly.dbu), False, db.Region.Euclidian, None,
                                   round(run_um / ly.dbu) + 1, None, True, db.Region.NoOppositeFilter,
                                   db.Region.NoRectFilter, False, db.Region.IgnoreProperties,
                                   db.Region.NeverIncludeZeroDistance)
    spaces = [p.distance() for p in pairs.each()]
    return min(spaces) * ly.dbu if spaces else math.inf


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 layout/rules.py FILE.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        ly, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
        lines, failed, measured = [], False, 0
        far = lu_b(ly, cell)
        if far is None:
            lines.append("lu_b_farthest_um: no N+ active outside NWell: nothing to measure")
        else:
            measured += 1
            met = far <= LU_B_UM
            failed |= not met
            note = "" if far < math.inf else ": no substrate tie"
            lines.append(f"lu_b_farthest_um = {far:.3f}  (limit {LU_B_UM:g}, {'met' if met else 'not met'}{note})")
        for name, layer, wider, run, limit, reach in SPACE_RULES:
            space = wide_space(ly, cell, layer, wider, run, reach)
            if space is None:
                lines.append(f"{name}_space_um: {layer}: no line wider than {wider:g} um: nothing to measure")
                continue
            measured += 1
            met = space == math.inf or round(space / ly.dbu) >= round(limit / ly.dbu)
            failed |= not met
            figure = f">= {reach:g}" if space == math.inf else f"= {space:.3f}"
            lines.append(f"{name}_space_um {figure}  (limit {limit:g}, {'met' if met else 'not met'})")
        if not measured:
            raise InputError(f"cell {cell.name} has nothing to measure for any rule")
    except InputError as e:
        print(f"rules: {e}", file=sys.stderr)
        return 2
    except Exception as e:   # any other failure is no measurement
        print(f"rules: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    print(f"# {argv[1]}, cell {cell.name}")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
