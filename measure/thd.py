#!/usr/bin/env python3
# =============================================================================
# thd.py : THD, frequency, amplitude and power of the coil current
# =============================================================================
"""Usage: thd.py FILE [--from SECONDS] [--periods N] [--after-valid]

FILE is a wrdata record (wr_singlescale, wr_vecnames) of time, coil current in A
and supply power in W, and with --after-valid a fourth column, the VALID output
in V. Whole periods are cut at measured rising crossings of the midpoint,
resampled and transformed; a plain .four would leak the fundamental. With
--after-valid the periods start at the first rise of VALID, or at --from if
that is later.
"""
import argparse
import sys

import numpy as np

from waveform import (MeasureError, fail, half_swing, harmonic_distortion, load, report,
                      resample, rising, second_harmonic)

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
    second = second_harmonic(samples, periods)
    amplitude = half_swing(time, current, first, last)
    return {
        "thd_pct": harmonic_distortion(samples, periods),
        "h2_inphase_pct": 100 * second.real,
        "h2_quadrature_pct": 100 * second.imag,
        "dc_pct": 100 * np.mean(samples) / amplitude,
        "freq_khz": periods / (last - first) / 1e3,
        "amp_ua": amplitude * 1e6,
        "power_mw": energy / (time[window][-1] - time[window][0]) * 1e3,
    }


def valid_rise(time, valid):
    """First rise of VALID through half of its final level."""
    high = valid[-1]
    if high <= 0.5:
        raise MeasureError("VALID is not high at the end of the record")
    edges = rising(time, valid, high / 2)
    if len(edges) == 0:
        raise MeasureError("VALID never rises")
    return edges[0]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--from", dest="start", type=float, default=30e-6)
    parser.add_argument("--periods", type=int, default=5)
    parser.add_argument("--after-valid", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.after_valid:
            time, current, power, valid = load(args.file, 4)
            start = max(args.start, valid_rise(time, valid))
        else:
            time, current, power = load(args.file, 3)
            start = args.start
        figures = measure(time, current, power, start, args.periods)
    except MeasureError as error:
        fail(str(error))
    report(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
