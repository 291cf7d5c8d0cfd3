"""Butterfly static noise margin of a storage cell from its two transfer curves."""

import argparse
import math
import os
import sys

# One BLAS thread: the arithmetic here uses none, and the idle threads that
# OpenBLAS starts on import cost about 0.8 s of CPU a run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

MIN_POINTS = 10


def read_curve(path):
    """Read a transfer curve written by ngspice wrdata: input in column 0, output in column 1."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a numeric table ({error})") from error
    if data.shape[1] < 2:
        raise ValueError(f"{path}: needs two columns, has {data.shape[1]}")
    return check_curve(data[:, 0], data[:, 1], path)


def check_curve(x, y, label="curve"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{label}: input and output differ in shape")
    if x.size < MIN_POINTS:
        raise ValueError(f"{label}: {x.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{label}: holds a value that is not finite")
    if np.ptp(x) <= 0:
        raise ValueError(f"{label}: the input does not move")
    return x, y


def rotated(q, qb):
    """Points (Q, QB) turned by 45 degrees, sorted along the new horizontal axis."""
    u = (q - qb) / math.sqrt(2.0)
    v = (q + qb) / math.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def lobes(q_curve, qb_curve, points=4001):
    """Sides of the largest squares in the two lobes, in the input's unit.

    q_curve is (QB forced, Q seen), qb_curve is (Q forced, QB seen). The first
    lobe holds the state with Q low, the second the state with Q high. For a
    monostable pair the missing lobe comes out negative and the other zero.
    """
    forced_qb, seen_q = check_curve(*q_curve, label="Q curve")
    forced_q, seen_qb = check_curve(*qb_curve, label="QB curve")

    # Both curves in the (Q, QB) plane
    u_first, v_first = rotated(seen_q, forced_qb)
    u_second, v_second = rotated(forced_q, seen_qb)

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not high > low:
        raise ValueError("the two curves share no span")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u_second, v_second) - np.interp(grid, u_first, v_first)

    # The Q-low lobe has the QB curve above, the Q-high lobe below. The metastable
    # point is where the gap turns from positive to negative; past each stable
    # point the gap changes sign again, so the tails never count as a lobe.
    split = metastable_index(gap)
    if split is not None:
        q_low = np.max(gap[: split + 1])
        q_high = np.max(-gap[split:])
    else:
        # One stable point. The missing lobe shows as an inverted one on the far
        # side of it, and the largest square in there is given a negative sign.
        stable = stable_index(gap)
        if grid[stable] > 0:
            q_low, q_high = min(0.0, np.min(gap[: stable + 1])), 0.0
        else:
            q_low, q_high = 0.0, min(0.0, np.min(-gap[stable:]))
    return q_low / math.sqrt(2.0), q_high / math.sqrt(2.0)


def metastable_index(gap):
    """Index of the middle crossing of the gap from positive to negative, or None."""
    nonzero = np.flatnonzero(gap != 0)
    signs = np.sign(gap[nonzero])
    falls = nonzero[:-1][(signs[:-1] > 0) & (signs[1:] < 0)]
    if falls.size == 0:
        return None
    return int(falls[len(falls) // 2])


def stable_index(gap):
    """Index of the lone crossing from negative to positive, else the end nearer zero."""
    turns = np.flatnonzero((gap[:-1] < 0) & (gap[1:] >= 0))
    if turns.size:
        return int(turns[len(turns) // 2])
    return 0 if abs(gap[0]) < abs(gap[-1]) else len(gap) - 1


def snm(q_curve, qb_curve):
    """Butterfly SNM: the smaller lobe. Zero or negative for a monostable pair."""
    return min(lobes(q_curve, qb_curve))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figure", default="snm_mv",
                        help="name printed for the smallest margin of all pairs")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="where the curve files are (default: $SIGNOFF_DIR)")
    parser.add_argument("pairs", nargs="+", metavar="NAME=QFILE,QBFILE",
                        help="QFILE: Q against forced QB, QBFILE: QB against forced Q")
    args = parser.parse_args(argv)

    margins = {}
    for pair in args.pairs:
        name, _, files = pair.partition("=")
        paths = files.split(",")
        if not name or len(paths) != 2:
            raise SystemExit(f"snm: bad pair '{pair}', expected NAME=QFILE,QBFILE")
        q_curve = read_curve(os.path.join(args.folder, paths[0]))
        qb_curve = read_curve(os.path.join(args.folder, paths[1]))
        margins[name] = 1000.0 * snm(q_curve, qb_curve)

    for name, value in margins.items():
        print(f"{name} = {value:.2f}")
    print(f"{args.figure} = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
