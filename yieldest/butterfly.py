"""Read static noise margin of a butterfly, on 45-degree axes."""

import math
import os
import sys

import numpy as np


class ButterflyError(ValueError):
    pass


def _rotated(x, y):
    """Curve in rotated axes: position along the anti-diagonal and half the sum x + y."""
    along = (np.asarray(x, float) - np.asarray(y, float)) / math.sqrt(2.0)
    height = (np.asarray(x, float) + np.asarray(y, float)) / 2.0
    order = np.argsort(along, kind="stable")
    along, height = along[order], height[order]
    keep = np.concatenate(([True], np.diff(along) > 0))
    return along[keep], height[keep]


def eyes(q_forced, qb_response, qb_forced, q_response, points=4001):
    """Both eyes of the butterfly in volts, as (eye_q0, eye_q1).

    The first curve comes from forcing q and reading qb, the second from forcing qb
    and reading q. An eye is the side of the largest square that fits in it, and goes
    negative when the eye has closed, by the narrowest gap left between the curves.
    """
    curves = [np.asarray(values, float) for values in (q_forced, qb_response, qb_forced, q_response)]
    if len({len(curve) for curve in curves}) != 1 or len(curves[0]) < 3:
        raise ButterflyError("the butterfly needs two curves of equal length, at least three points each")
    if not all(np.all(np.isfinite(curve)) for curve in curves):
        raise ButterflyError("the butterfly has a value that is not a finite number")

    # Curve A is (q, f(q)), curve B is (g(qb), qb).
    along_a, height_a = _rotated(curves[0], curves[1])
    along_b, height_b = _rotated(curves[3], curves[2])
    low, high = max(along_a[0], along_b[0]), min(along_a[-1], along_b[-1])
    if not low < 0 < high:
        raise ButterflyError("the two curves do not overlap on both sides of the diagonal")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, along_a, height_a) - np.interp(grid, along_b, height_b)

    # The q = 0 eye lies above the diagonal (qb > q), where curve A is the outer one.
    eye_q0 = float(np.max(gap[grid <= 0]))
    eye_q1 = float(np.max(-gap[grid >= 0]))
    return eye_q0, eye_q1


def read_table(path):
    """Columns of an ngspice wrdata file with vector names, as a dict of arrays."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ButterflyError(f"{path}: cannot be read ({error.strerror})") from None
    if not names or not rows:
        raise ButterflyError(f"{path}: no data")
    if any(len(row) != len(names) for row in rows):
        raise ButterflyError(f"{path}: rows and header differ in length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ButterflyError(f"{path}: a value is not a number") from None
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def from_table(table, force, qb_response, q_response):
    """Eyes from a dc sweep that forces q in one cell and qb in another from the same node."""
    try:
        forced, qb, q = table[force], table[qb_response], table[q_response]
    except KeyError as error:
        raise ButterflyError(f"the sweep lacks the vector {error.args[0]}") from None
    return eyes(forced, qb, forced, q)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[0] if argv else os.path.join(folder, "butterfly.txt")
    try:
        eye_q0, eye_q1 = from_table(read_table(path), "v(force)", "v(xa.qb)", "v(xb.q)")
    except ButterflyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"eye_q0_mv = {eye_q0 * 1e3:.3f}")
    print(f"eye_q1_mv = {eye_q1 * 1e3:.3f}")
    print(f"read_snm_mv = {min(eye_q0, eye_q1) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
