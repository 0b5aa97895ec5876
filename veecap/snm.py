# ==============================================================================
#  snm.py   read static noise margin from butterfly curves
# ==============================================================================

"""Largest square in each lobe of a bit cell's butterfly plot.

The snm bench writes two files into its run folder, each with two columns:

    snm_q.txt    forced V(QB), then V(Q)
    snm_qb.txt   forced V(Q), then V(QB)

In the plane x = V(Q), y = V(QB), a square that fits a lobe has its diagonal
on a line x - y = c. Along such a line the side of the square is the distance
in x between the two curves, so each lobe's largest square is the largest
such distance on its own side of the crossings.
"""

import os
import sys
from pathlib import Path

import numpy as np

FILES = ("snm_q.txt", "snm_qb.txt")
GRID = 4001


class CurveError(ValueError):
    """A transfer curve that is missing, unreadable or not a sweep."""


def read_curve(path):
    """Return the swept input and the measured output of one curve file."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise CurveError(f"{path} needs two columns and at least 10 rows, not {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path} holds a value that is not finite")
    swept, measured = data[:, 0], data[:, 1]
    if np.any(np.diff(swept) <= 0):
        raise CurveError(f"{path} is not a rising sweep in its first column")
    return swept, measured


def _x_along_diagonals(c, x):
    """x as a function of c = x - y, with points sorted by c."""
    order = np.argsort(c, kind="stable")
    return c[order], x[order]


def lobes(q_in, q_out, qb_in, qb_out):
    """Largest squares of the lobe holding Q = 0 and of the lobe holding Q = 1.

    q_in is the forced V(QB) and q_out the V(Q) that results; qb_in and
    qb_out are the other half cell. A negative result means that the lobe is
    missing, and gives the gap between the curves instead.
    """
    arrays = [np.asarray(values, dtype=float) for values in (q_in, q_out, qb_in, qb_out)]
    q_in, q_out, qb_in, qb_out = arrays

    # curve of Q: x = V(Q), y = forced V(QB)
    c_q, x_q = _x_along_diagonals(q_out - q_in, q_out)

    # curve of QB: x = forced V(Q), y = V(QB)
    c_qb, x_qb = _x_along_diagonals(qb_in - qb_out, qb_in)

    low, high = max(c_q[0], c_qb[0]), min(c_q[-1], c_qb[-1])
    if not low < high:
        raise CurveError("the two curves share no diagonal, so they form no butterfly")
    c = np.linspace(low, high, GRID)
    side = np.interp(c, c_qb, x_qb) - np.interp(c, c_q, x_q)

    # The lobe holding Q = 0 lies at lower c, where the QB curve is to the right.
    # The metastable point is where side turns from positive to negative, and
    # it splits the two lobes. A monostable cell has no such point, so its one
    # crossing splits the plane and both lobes come out as zero or below.
    positive = side > 0
    falling = np.flatnonzero(positive[:-1] & ~positive[1:]) + 1
    if not falling.size:
        falling = np.flatnonzero(positive[:-1] != positive[1:]) + 1
    if not falling.size:
        raise CurveError("the two curves never cross")
    middle = falling[np.argmin(np.abs(c[falling]))]
    return float(side[:middle + 1].max()), float((-side[middle:]).max())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        q_in, q_out = read_curve(Path(folder, FILES[0]))
        qb_in, qb_out = read_curve(Path(folder, FILES[1]))
        lobe_q0, lobe_q1 = lobes(q_in, q_out, qb_in, qb_out)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"lobe_q0_mv = {lobe_q0 * 1e3:.2f}")
    print(f"lobe_q1_mv = {lobe_q1 * 1e3:.2f}")
    print(f"read_snm_mv = {min(lobe_q0, lobe_q1) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
