#!/usr/bin/env python3
"""Read static noise margin from the two DC transfer curves of the snm bench.

The method is the coordinate rotation of E. Seevinck, F. List and J. Lohstroh,
"Static-Noise Margin Analysis of MOS SRAM Cells", IEEE JSSC SC-22 no. 5, 1987.
"""
import os
import sys

import numpy as np

CURVE_B_OF_A = "snm_b_of_a.txt"
CURVE_A_OF_B = "snm_a_of_b.txt"


class CurveError(Exception):
    pass


def _rotated(x, y):
    # A square with sides along the axes has its diagonal along (1, 1), so in
    # u = (x - y)/sqrt2, v = (x + y)/sqrt2 its two corners share u.
    u = (x - y) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def read_snm(a_forced, b_response, b_forced, a_response, points=4001):
    """Side of the largest square in the smaller lobe, in the units of the inputs.

    a_forced, b_response: the first sweep, B as a function of A.
    b_forced, a_response: the second sweep, A as a function of B.
    Both are drawn in the (A, B) plane. A monostable pair gives 0.
    """
    curves = [np.asarray(c, dtype=float) for c in (a_forced, b_response, b_forced, a_response)]
    for c in curves:
        if c.ndim != 1 or c.size < 2 or not np.all(np.isfinite(c)):
            raise CurveError("each curve needs at least two finite points")
    if curves[0].size != curves[1].size or curves[2].size != curves[3].size:
        raise CurveError("forced and response columns differ in length")

    u1, v1 = _rotated(curves[0], curves[1])
    u2, v2 = _rotated(curves[3], curves[2])
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not high > low:
        raise CurveError("the two curves do not overlap")

    u = np.linspace(low, high, points)
    gap = np.interp(u, u1, v1) - np.interp(u, u2, v2)

    # In a bistable pair the B(A) curve lies beyond A(B) along (1, 1) in the upper
    # lobe and short of it in the lower lobe. Splitting at every u keeps a
    # monostable pair, whose gap has the opposite order, at zero.
    upper = np.maximum.accumulate(gap)[:-1]
    lower = np.maximum.accumulate(-gap[::-1])[::-1][1:]
    return max(np.minimum(upper, lower).max(), 0.0) / np.sqrt(2.0)


def load_curve(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise CurveError(f"{path}: not numeric ({err})") from None
    if data.size == 0:
        raise CurveError(f"{path}: empty")
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise CurveError(f"{path}: expected two columns and at least two rows")
    if not np.all(np.isfinite(data[:, :2])):
        raise CurveError(f"{path}: holds non-finite values")

    # The bench appends a fine sweep around the trip to the coarse one, so points come out of
    # order and some forced values repeat.
    order = np.argsort(data[:, 0], kind="stable")
    forced, response = data[order, 0], data[order, 1]
    keep = np.concatenate(([True], np.diff(forced) > 0))
    return forced[keep], response[keep]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("seevinck: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        a_forced, b_response = load_curve(os.path.join(folder, CURVE_B_OF_A))
        b_forced, a_response = load_curve(os.path.join(folder, CURVE_A_OF_B))
        margin = read_snm(a_forced, b_response, b_forced, a_response)
    except CurveError as err:
        print(f"seevinck: {err}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
