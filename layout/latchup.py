"""Distance from N+ Activ to a substrate tie (LU.b), every part of it

Usage: latchup.py CELL.gds ...   (with a Python that has the klayout module)

The kit's deck flags an N+ Activ shape only when no part of it lies within
20 um of a tie, so a long shape with a tie at one end passes there. This
measure samples every N+ Activ shape outside NWell on a 50 nm grid and
prints, for each file, the largest distance from a sample to the nearest
tie (P+ Activ outside NWell), and where it is:

    quad.gds worst_um=16.94 at_um=30.15,3.10 ties=23
"""

import sys

import klayout.db as db
import numpy as np

STEP_NM = 50


# Read one layer of the whole hierarchy
def layer(layout, top, number, datatype=0):
    index = layout.find_layer(number, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


# Largest distance from N+ Activ to a tie, as (um, x, y, number of tie pieces)
def worst_distance(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    activ, psd, nsd_block = layer(layout, top, 1), layer(layout, top, 14), layer(layout, top, 7, 21)
    nwell, pwell_block = layer(layout, top, 31), layer(layout, top, 46, 21)
    pwell = db.Region(top.bbox()) - pwell_block - nwell
    n_activ = (activ - (psd + nsd_block)) & pwell
    ties = [piece for piece in ((activ & psd) & pwell).decompose_trapezoids_to_region().each() if piece.is_box()]
    if n_activ.is_empty():
        return 0.0, None, None, len(ties)
    if not ties:
        raise SystemExit(f"{path}: N+ Activ but no substrate tie")
    boxes = np.array([[b.left, b.bottom, b.right, b.top] for b in (piece.bbox() for piece in ties)], float)

    # Sample every piece of N+ Activ, edges included, and keep the farthest sample
    worst = (-1.0, 0, 0)
    for piece in n_activ.merged().decompose_trapezoids_to_region().each():
        box = piece.bbox()
        xs = np.unique(np.append(np.arange(box.left, box.right, STEP_NM), box.right))
        ys = np.unique(np.append(np.arange(box.bottom, box.top, STEP_NM), box.top))
        x, y = (grid.ravel() for grid in np.meshgrid(xs, ys))
        if not piece.is_box():
            keep = np.array([piece.inside(db.Point(int(a), int(b))) for a, b in zip(x, y)])
            x, y = x[keep], y[keep]
        dx = np.maximum(np.maximum(boxes[None, :, 0] - x[:, None], x[:, None] - boxes[None, :, 2]), 0)
        dy = np.maximum(np.maximum(boxes[None, :, 1] - y[:, None], y[:, None] - boxes[None, :, 3]), 0)
        nearest = np.hypot(dx, dy).min(axis=1)
        far = int(nearest.argmax())
        if nearest[far] > worst[0]:
            worst = (nearest[far], x[far], y[far])
    scale = layout.dbu
    return worst[0] * scale, worst[1] * scale, worst[2] * scale, len(ties)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for path in sys.argv[1:]:
        distance, x, y, count = worst_distance(path)
        where = "none" if x is None else f"{x:.2f},{y:.2f}"
        print(f"{path.rsplit('/', 1)[-1]} worst_um={distance:.2f} at_um={where} ties={count}")
