#!/usr/bin/env python3
# =============================================================================
# thd.py : THD, frequency, amplitude and power of the coil current
# =============================================================================
"""Usage: thd.py FILE [--from SECONDS] [--periods N]

FILE is a wrdata record (wr_singlescale, wr_vecnames) of time, coil current in A
and supply power in W. Whole periods are cut at measured rising crossings of the
midpoint, resampled and transformed; a plain .four would leak the fundamental.
"""
import argparse
import sys

import numpy as np

from waveform import MeasureError, fail, half_swing, harmonic_distortion, load, report, resample, rising

POINTS_PER_PERIOD = 512


def measure(time, current, power, start, periods):
    inside = time >= start
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"the record ends before {start * 1e6:g} us")
    level = (current[inside].max() + current[inside].min()) / 2
    edges = rising(time, current, level)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges) - 1 if len(edges) else 0} whole periods after {start * 1e6:g} us, {periods} needed")
    first, last = edges[0], edges[periods]
    samples = resample(time, current, first, last, periods * POINTS_PER_PERIOD)
    window = (time >= first) & (time <= last)
    energy = np.trapezoid(power[window], time[window])
    if energy <= 0:
        raise MeasureError("the supply power is not positive; check the sign of the supply currents")
    return {
        "thd_pct": harmonic_distortion(samples, periods),
        "freq_khz": periods / (last - first) / 1e3,
        "amp_ua": half_swing(time, current, first, last) * 1e6,
        "power_mw": energy / (time[window][-1] - time[window][0]) * 1e3,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--from", dest="start", type=float, default=30e-6)
    parser.add_argument("--periods", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        time, current, power = load(args.file, 3)
        figures = measure(time, current, power, args.start, args.periods)
    except MeasureError as error:
        fail(str(error))
    report(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
