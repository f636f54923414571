"""Two of IHP SG13G2's layout rules, measured by the project's own code on a drawn GDS.

    python3 scripts/layout_rules.py build/layout/column.gds [--cell column]

LU.b (latch-up): every part of an N+ area outside an NWell lies within 20 um of a substrate tie
(P+ Activ, under pSD, outside any NWell). N+ here is Activ that is neither under pSD nor inside an
NWell. The figure is the largest distance from any point of N+ to its nearest tie, sampled on a
grid of 0.05 um over each N+ shape and on its corners (a shape is reduced to its own points, so
the figure is exact to the grid step); N+ with no tie at all counts as a violation.

Wide-metal space: the space beside a wide line over a long parallel run, for
    Metal1      wider than 0.3 um,  run above 1 um:   0.22 um
    Metal2..5   wider than 0.39 um, run above 1 um:   0.24 um
    Metal1..5   wider than 10 um,   run above 10 um:  0.6 um
    TopMetal2   wider than 5 um,    run above 50 um:  5 um
The wide part of a layer is what survives an opening (shrink, then grow) by just over half the
width; its edges are checked against the rest of the layer's metal (drawn and pin shapes merged)
and against each other for a space below the rule whose projection onto the other edge exceeds
the run. The
figure per rule is the number of such places and the smallest such space found.

Prints "name = number" lines (and one line per violation); exits 1 when any rule is broken.
Reads GDS with KLayout's Python module (klayout.db).
"""
import argparse
import math
import sys

import klayout.db as db
import numpy as np

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}
# (layer, rule name, width above, run above, space at least), um
WIDE_RULES = [
    ("Metal1", "M1.e", 0.30, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.60),
] + [
    (m, f"M{m[-1]}.e", 0.39, 1.0, 0.24) for m in ("Metal2", "Metal3", "Metal4", "Metal5")
] + [
    (m, f"M{m[-1]}.f", 10.0, 10.0, 0.60) for m in ("Metal2", "Metal3", "Metal4", "Metal5")
] + [
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]
LU_DISTANCE = 20.0
GRID = 0.05


def region(layout, cell, layer, datatypes=(0,)):
    out = db.Region()
    for dt in datatypes:
        index = layout.find_layer(layer[0] if isinstance(layer, tuple) else layer, dt)
        if index is not None:
            out += db.Region(cell.begin_shapes_rec(index))
    return out.merged()


def points_of(poly, dbu, step):
    """Corners of a polygon and a grid of points inside it, in um (n, 2)."""
    pts = [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
    box = poly.bbox()
    xs = np.arange(box.left * dbu, box.right * dbu + 1e-9, step)
    ys = np.arange(box.bottom * dbu, box.top * dbu + 1e-9, step)
    for x in xs:
        for y in ys:
            p = db.Point(round(x / dbu), round(y / dbu))
            if poly.inside(p) or poly.is_box():
                pts.append((x, y))
    return np.array(pts)


def segments(polys, dbu):
    """Every edge of every polygon, as arrays of start and end points (um)."""
    a, b = [], []
    for poly in polys:
        hull = [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
        for i, p in enumerate(hull):
            a.append(p)
            b.append(hull[(i + 1) % len(hull)])
    return np.array(a), np.array(b)


def distance_to(points, polys, seg, dbu):
    """Euclidean distance of each point to the nearest polygon edge. N+ and ties never overlap
    (N+ is Activ outside pSD, a tie is Activ under pSD), so no point lies inside a tie."""
    a, b = seg
    ab = b - a
    length2 = np.maximum((ab ** 2).sum(axis=1), 1e-18)
    best = np.full(len(points), np.inf)
    for start in range(0, len(points), 2000):
        p = points[start:start + 2000]
        t = np.clip(((p[:, None, :] - a[None]) * ab[None]).sum(axis=2) / length2[None], 0.0, 1.0)
        closest = a[None] + t[..., None] * ab[None]
        d = np.sqrt(((p[:, None, :] - closest) ** 2).sum(axis=2)).min(axis=1)
        best[start:start + 2000] = d
    return best


def lu_b(layout, cell, limit=LU_DISTANCE, step=GRID):
    """(worst distance um or None, [(x, y, distance) of violations], n+ shapes, ties)."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, l) for l in (ACTIV, PSD, NWELL))
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd) - nwell
    tie_polys = list(ties.merged().each())
    n_polys = list(nplus.each())
    if not n_polys:
        return None, [], 0, len(tie_polys)
    if not tie_polys:
        far = [(p.bbox().center().x * dbu, p.bbox().center().y * dbu, math.inf) for p in n_polys]
        return math.inf, far, len(n_polys), 0
    seg = segments(tie_polys, dbu)
    worst, bad = 0.0, []
    for poly in n_polys:
        pts = points_of(poly, dbu, step)
        d = distance_to(pts, tie_polys, seg, dbu)
        k = int(np.argmax(d))
        worst = max(worst, float(d[k]))
        if d[k] > limit:
            bad.append((float(pts[k, 0]), float(pts[k, 1]), float(d[k])))
    return worst, bad, len(n_polys), len(tie_polys)


def wide_space(layout, cell, layer, width, run, space):
    """([(x, y, space) of violations], wide parts present, smallest space beside a wide line)."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer], (0, 2))
    half = int(round(width / 2 / dbu)) + 1            # "wider than": just over half the width
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return [], False, None
    def places(d):
        """Edge pairs closer than d over a projected run above run: a wide part against the rest
        of the layer, and wide parts against each other (two wide lines, or a notch)."""
        rest = metal - wide
        kw = dict(metrics=db.Metrics.Projection, min_projection=int(round(run / dbu)) + 1)
        pairs = list(wide.separation_check(rest, int(round(d / dbu)), **kw).each())
        pairs += list(wide.space_check(int(round(d / dbu)), **kw).each())
        return [(p.bbox().center().x * dbu, p.bbox().center().y * dbu, p.distance() * dbu)
                for p in pairs if p.distance() > 0]

    bad = places(space)
    # the smallest space beside a wide line over the run, whether or not it breaks the rule
    near = places(max(4 * space, 1.0))
    smallest = min((d for _, _, d in near), default=None)
    return bad, True, smallest


def check(gds, cell_name=None, out=print):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise SystemExit(f"no cell {cell_name} in {gds}")
    broken = 0
    worst, bad, n, t = lu_b(layout, cell)
    out(f"lu_b_nplus_shapes = {n}")
    out(f"lu_b_ties = {t}")
    if worst is not None:
        out(f"lu_b_worst_um = {worst:.3f}")
    out(f"lu_b_violations = {len(bad)}")
    for x, y, d in bad:
        out(f"  LU.b: N+ at ({x:.3f}, {y:.3f}) lies {d:.3f} um from the nearest substrate tie (at most {LU_DISTANCE})")
    broken += len(bad)
    total = 0
    for layer, rule, width, run, space in WIDE_RULES:
        bad, present, smallest = wide_space(layout, cell, layer, width, run, space)
        key = rule.replace(".", "_").lower()
        out(f"{key}_wide_lines = {int(present)}")
        if smallest is not None:
            out(f"{key}_min_space_um = {smallest:.3f}")
        out(f"{key}_violations = {len(bad)}")
        for x, y, d in bad:
            out(f"  {rule}: {layer} space {d:.3f} um at ({x:.3f}, {y:.3f}) beside a line wider than "
                f"{width} um over a run above {run} um (at least {space})")
        total += len(bad)
    out(f"wide_space_violations = {total}")
    broken += total
    return broken


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", default=None)
    args = ap.parse_args(argv)
    broken = check(args.gds, args.cell)
    print(f"layout_rules: {'FAIL' if broken else 'PASS'} ({broken} violations)")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
