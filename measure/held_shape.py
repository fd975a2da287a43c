#!/usr/bin/env python3
# =============================================================================
# held_shape.py : shaping law fitted to the held coil current
# =============================================================================
"""Usage: held_shape.py FILE [--upto U]

FILE is a wrdata record (wr_singlescale, wr_vecnames) of u (0 at the triangle
bottom, 1 at its peak) and the coil current in A, one row per held level of C_T.
The law I = A (exp(-E_p u^2) + c u^2) + B is fitted over 0 <= u <= U, E_p by
golden-section search and A, A c and B by linear least squares at each E_p.
"""
import argparse
import math
import sys

import numpy as np

from waveform import MeasureError, fail, load, report

GOLDEN = (math.sqrt(5) - 1) / 2


def linear_fit(u, current, exponent):
    basis = np.column_stack([np.exp(-exponent * u ** 2), u ** 2, np.ones_like(u)])
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    residual = current - basis @ solution
    return solution, float(residual @ residual)


def fit(u, current, low=0.2, high=4.0, steps=80):
    if len(u) < 6:
        raise MeasureError(f"{len(u)} held levels, at least 6 needed")
    if np.ptp(current) <= 0:
        raise MeasureError("the held current does not move with u")
    a, b = low, high
    for _ in range(steps):
        left, right = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
        if linear_fit(u, current, left)[1] < linear_fit(u, current, right)[1]:
            b = right
        else:
            a = left
    exponent = (a + b) / 2
    if min(exponent - low, high - exponent) < 1e-3:
        raise MeasureError(f"E_p runs to the edge of the search, {exponent:.3f}")
    (scale, slope, offset), _ = linear_fit(u, current, exponent)
    return {"ep_held": exponent, "c_held": slope / scale}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--upto", type=float, default=0.975)
    args = parser.parse_args(argv)
    try:
        u, current = load(args.file, 2)
        inside = u <= args.upto + 1e-9
        figures = fit(u[inside], current[inside])
    except MeasureError as error:
        fail(str(error))
    report(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
