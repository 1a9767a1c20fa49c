#!/usr/bin/env python3
"""Read noise margin from the butterfly"""

import os
import sys

import numpy

Q_CURVE = "rsnm_q_curve.txt"
QB_CURVE = "rsnm_qb_curve.txt"
GRID_POINTS = 4001
MIN_ROWS = 20


def load_curve(path, forced, read):
    """Return the forced and read node voltages of one wrdata file."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    for name in (forced, read):
        if name not in names:
            raise ValueError(f"{path}: no column {name} in header {names}")
    if len(rows) < MIN_ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a row does not have {len(names)} columns")
    table = numpy.array(rows, dtype=float)
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    forced_volts = table[:, names.index(forced)]
    read_volts = table[:, names.index(read)]
    if numpy.any(numpy.diff(forced_volts) <= 0):
        raise ValueError(f"{path}: the forced node {forced} does not rise")
    return forced_volts, read_volts


def rotate(x, y):
    """Return u = (x - y)/sqrt(2) and w = (x + y)/sqrt(2)."""
    return (x - y) / numpy.sqrt(2), (x + y) / numpy.sqrt(2)


def lobe_squares(qb_forced, q_read, q_forced, qb_read):
    """Return the square sides of the q = 1 and the q = 0 lobes, in volts.

    Both curves are drawn in the plane x = qb, y = q and turned by 45 degrees
    (Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM
    cells", section III). Along each line x - y = const the gap between the
    curves is the diagonal of the largest square in the lobe, so each side
    is the lobe's largest gap divided by sqrt(2).

    A lobe that has closed gives a negative side, the gap by which the
    curves overlap there.
    """
    # Turn the q curve, drawn against the forced qb
    u_q, w_q = rotate(qb_forced, q_read)

    # Turn the qb curve, drawn against the forced q
    u_qb, w_qb = rotate(qb_read, q_forced)

    # Order both along u
    for u in (u_q, u_qb):
        steps = numpy.diff(u)
        if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
            raise ValueError("a curve is not monotonic in the turned axes")
    order_q = numpy.argsort(u_q)
    order_qb = numpy.argsort(u_qb)

    # Resample both on the u range they share
    low = max(u_q.min(), u_qb.min())
    high = min(u_q.max(), u_qb.max())
    if not (low < 0 < high):
        raise ValueError("the curves do not share the middle of the butterfly")
    u = numpy.linspace(low, high, GRID_POINTS)
    gap = (numpy.interp(u, u_q[order_q], w_q[order_q])
           - numpy.interp(u, u_qb[order_qb], w_qb[order_qb]))

    # Split the lobes at u = 0, the metastable point of a matched cell
    one = gap[u < 0].max() / numpy.sqrt(2)
    zero = (-gap[u > 0]).max() / numpy.sqrt(2)
    return one, zero


def margin_from_folder(folder):
    """Return the margin and both lobe squares in volts from one run folder."""
    qb_forced, q_read = load_curve(os.path.join(folder, Q_CURVE),
                                   "v(xcell.qb)", "v(xcell.q)")
    q_forced, qb_read = load_curve(os.path.join(folder, QB_CURVE),
                                   "v(xcell.q)", "v(xcell.qb)")
    one, zero = lobe_squares(qb_forced, q_read, q_forced, qb_read)
    return min(one, zero), one, zero


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rsnm_margin: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"rsnm_margin: reading the butterfly in {folder}", file=sys.stderr)
    try:
        margin, one, zero = margin_from_folder(folder)
    except (OSError, ValueError) as error:
        print(f"rsnm_margin: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_margin: lobe q=1 {one * 1e3:.1f} mV, lobe q=0 {zero * 1e3:.1f} mV",
          file=sys.stderr)
    print(f"margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
