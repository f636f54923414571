"""Render a GDS cell to a PNG: the drawn layers of IHP SG13G2 that show a device-level layout.

    python3 scripts/plot_layout.py build/layout/column.gds doc/column_layout.png [--cell column]

Reads the GDS with KLayout's Python module, flattens the top cell and fills each layer's
polygons with matplotlib, one colour a layer, lower layers first. Labels of the top cell are
printed small. The PNG is kept small (a few hundred pixels wide) for the repository.
"""
import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (layer, datatype): name, colour, opacity; drawn in this order
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 0.5),
    ((1, 0), "Activ", "#4caf50", 0.7),
    ((14, 0), "pSD", "#ffcc80", 0.25),
    ((5, 0), "GatPoly", "#d32f2f", 0.75),
    ((6, 0), "Cont", "#212121", 0.9),
    ((8, 0), "Metal1", "#1e88e5", 0.45),
    ((19, 0), "Via1", "#0d47a1", 0.9),
    ((10, 0), "Metal2", "#8e24aa", 0.35),
    ((29, 0), "Via2", "#4a148c", 0.9),
    ((30, 0), "Metal3", "#fb8c00", 0.35),
    ((49, 0), "Via3", "#e65100", 0.9),
    ((50, 0), "Metal4", "#00897b", 0.35),
]
TEXTS = [(8, 25), (10, 25), (30, 25), (8, 2), (10, 2), (30, 2)]


def polygons(layout, cell, layer, turn):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    out = []
    for poly in region.each():
        pts = [turn(p.x * layout.dbu, p.y * layout.dbu) for p in poly.to_simple_polygon().each_point()]
        out.append(pts)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--cell", default=None, help="top cell (default: the GDS's only top cell)")
    ap.add_argument("--width", type=float, default=5.0, help="figure width, inches")
    ap.add_argument("--dpi", type=int, default=110)
    ap.add_argument("--labels", action="store_true", help="print the top cell's labels")
    ap.add_argument("--rotate", action="store_true", help="turn a tall cell a quarter left (its bottom to the left)")
    args = ap.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"no cell {args.cell} in {args.gds}")
    box = cell.dbbox()
    if args.rotate:

        def turn(x, y):
            return (y, box.right - x + box.left)
        extent = (box.bottom, box.top, box.left, box.right)
        size = (box.height(), box.width())
    else:
        def turn(x, y):
            return (x, y)
        extent = (box.left, box.right, box.bottom, box.top)
        size = (box.width(), box.height())
    aspect = size[1] / max(size[0], 1e-9)
    fig, ax = plt.subplots(figsize=(args.width, max(2.0, args.width * aspect * 0.8 + 0.8)))
    handles = []
    for layer, name, colour, alpha in LAYERS:
        polys = polygons(layout, cell, layer, turn)
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, fc=colour, alpha=alpha, label=name))
    if args.labels:
        for layer in TEXTS:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                t = shape.text
                ax.text(*turn(t.x * layout.dbu, t.y * layout.dbu), t.string, fontsize=4, ha="center", va="center")
    ax.set_xlim(extent[0], extent[1])
    ax.set_ylim(extent[2], extent[3])
    ax.set_aspect("equal")
    ax.set_xlabel("um" + (" (the column's height: sense amplifier left, bitcell 15 right)" if args.rotate else ""), fontsize=7)
    ax.set_title(f"{cell.name}: {box.width():.2f} um x {box.height():.2f} um", fontsize=9)
    ax.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(args.png, dpi=args.dpi)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
