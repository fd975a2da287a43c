#!/usr/bin/env python3
# =============================================================================
# shaper_thd.py : THD of DC-swept shaper curves, self-heating on and off
# =============================================================================
"""Usage: shaper_thd.py SELFT1 SELFT0

Each file is a wrdata record (wr_singlescale, wr_vecnames) of I_tri and the shaped
current from a DC sweep of I_tri from 0 to I_p. One period of a triangle in u is
built from the curve, so the THD is that of the shaper alone.
"""
import sys

import numpy as np

from waveform import MeasureError, fail, harmonic_distortion, load, report

POINTS = 4096


def swept_distortion(drive, shaped):
    if drive[-1] <= drive[0]:
        raise MeasureError("the sweep of I_tri does not rise")
    position = (drive - drive[0]) / (drive[-1] - drive[0])
    phase = np.arange(POINTS) / POINTS
    triangle = 1 - np.abs(1 - 2 * phase)
    return harmonic_distortion(np.interp(triangle, position, shaped), 1)


def main(argv):
    if len(argv) != 2:
        fail(__doc__.strip())
    try:
        on, off = (swept_distortion(*load(path, 2)) for path in argv)
    except MeasureError as error:
        fail(str(error))
    report({"thd_dc_selft1_pct": on, "thd_dc_selft0_pct": off, "thd_selft_diff_pp": on - off})


if __name__ == "__main__":
    main(sys.argv[1:])
