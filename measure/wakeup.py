#!/usr/bin/env python3
# =============================================================================
# wakeup.py : wake-up and output-valid times from a wake record
# =============================================================================
"""Usage: wakeup.py FILE [--settle PERCENT]

FILE is a wrdata record (wr_singlescale, wr_vecnames) of time, coil current in A,
supply power in W, VALID in V, EN in V and the largest npn13G2 V_CE in V. For
the settling, a whole period runs from any crossing of the midpoint to the next
crossing in the same direction, so periods start at rising and at falling
crossings, and its amplitude is (max - min) / 2; a held level has no crossings,
so it never counts as settled. The final amplitude is the mean of the last two
whole periods before EN falls again. The crossing level is the midpoint of the
last quarter of the time EN is high.

The running figures (THD, frequency, amplitude, power) come from thd.py over
every whole period between the rise of VALID and the fall of EN, cut at rising
crossings, and the running V_CE is the largest over the same span.
"""
import argparse
import sys

import numpy as np

import thd
from waveform import MeasureError, fail, half_swing, load, report, rising


def edge(time, signal, level, after, falling=False):
    found = rising(time, -signal if falling else signal, -level if falling else level)
    found = found[found > after]
    return found[0] if len(found) else None


def running(time, current, power, vce, start, end):
    """Running figures over the whole periods between start and end."""
    span = (time >= start) & (time <= end)
    if np.count_nonzero(span) < 10:
        raise MeasureError("too few samples between VALID and EN falling")
    keep = time <= end
    level = (current[span].max() + current[span].min()) / 2
    edges = rising(time[keep], current[keep], level)
    periods = int(np.count_nonzero(edges >= start)) - 1
    if periods < 1:
        raise MeasureError("no whole period between VALID and EN falling")
    figures = thd.measure(time[keep], current[keep], power[keep], start, periods)
    figures["running_periods"] = periods
    figures["vce_running_v"] = float(vce[span].max())
    return figures


def measure(time, current, power, valid, enable, vce, settle):
    logic = enable.max() / 2
    if logic <= 0:
        raise MeasureError("EN never rises")
    enabled = edge(time, enable, logic, time[0])
    if enabled is None:
        raise MeasureError("EN never rises")
    disabled = edge(time, enable, logic, enabled, falling=True)
    end = time[-1] if disabled is None else disabled

    # Midpoint from the last quarter of the run, so a start-up transient
    # cannot pull it away from the settled swing
    tail = (time > end - (end - enabled) / 4) & (time < end)
    if np.count_nonzero(tail) < 10:
        raise MeasureError("too few samples while EN is high")
    level = (current[tail].max() + current[tail].min()) / 2
    edges = np.sort(np.concatenate([rising(time, current, level), rising(time, -current, -level)]))
    edges = edges[(edges > enabled) & (edges < end)]
    if len(edges) < 8:
        raise MeasureError(f"{max(len(edges) // 2 - 1, 0)} whole periods after EN rises, at least 3 needed")
    amplitudes = np.array([half_swing(time, current, a, b) for a, b in zip(edges[:-2], edges[2:])])
    final = amplitudes[-2:].mean()

    outside = np.abs(amplitudes / final - 1) > settle / 100
    if outside[-1]:
        raise MeasureError("the last whole period is not within the settling band")
    late = np.nonzero(outside)[0]
    first = late[-1] + 1 if len(late) else 0
    settled = edges[first]

    rose = edge(time, valid, logic, enabled)
    if rose is None or rose > end:
        raise MeasureError("VALID never rises while EN is high")
    figures = {
        "wake_us": (settled - enabled) * 1e6,
        "valid_us": (rose - enabled) * 1e6,
        "valid_margin_us": (rose - settled) * 1e6,
        "final_amp_ua": final * 1e6,
    }
    figures.update(running(time, current, power, vce, rose, end))
    if disabled is not None:
        cleared = edge(time, valid, logic, disabled, falling=True)
        if cleared is None:
            raise MeasureError("VALID stays high after EN falls")
        figures["valid_clear_ns"] = (cleared - disabled) * 1e9
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--settle", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        time, current, power, valid, enable, vce = load(args.file, 6)
        figures = measure(time, current, power, valid, enable, vce, args.settle)
    except MeasureError as error:
        fail(str(error))
    report(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
