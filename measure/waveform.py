# =============================================================================
# waveform.py : reading ngspice records and finding crossings
# =============================================================================
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def report(figures):
    """Print figures as 'name = number' lines, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def load(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header, rows = lines[0], lines[1:]
    try:
        float(header[0])
        raise MeasureError(f"{path} has no header line of vector names")
    except ValueError:
        pass
    if len(header) < columns:
        raise MeasureError(f"{path} has {len(header)} columns, {columns} are needed")
    if any(len(row) < columns for row in rows):
        raise MeasureError(f"{path} has short rows")
    try:
        data = np.array([[float(word) for word in row[:columns]] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the first column does not increase")
    return data.T


def rising(time, signal, level):
    """Times at which the signal rises through the level, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def half_swing(time, signal, start, stop):
    """(max - min) / 2 of the samples within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no sample inside a period")
    return (signal[inside].max() - signal[inside].min()) / 2


def resample(time, signal, start, stop, count):
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, signal)


def second_harmonic(samples, periods):
    """Second harmonic over the fundamental's magnitude, turned to the fundamental's
    phase: real part in phase, imaginary in quadrature."""
    spectrum = np.fft.rfft(samples)
    if len(spectrum) <= 2 * periods:
        raise MeasureError("too few samples for the second harmonic")
    fundamental = spectrum[periods]
    if abs(fundamental) <= 0:
        raise MeasureError("no fundamental")
    turn = np.exp(-2j * np.angle(fundamental))
    return spectrum[2 * periods] * turn / abs(fundamental)


def harmonic_distortion(samples, periods, highest=20):
    """THD in percent of a record of whole periods: harmonics 2 to highest over the fundamental."""
    spectrum = np.abs(np.fft.rfft(samples))
    if len(spectrum) <= periods * highest:
        raise MeasureError("too few samples for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental <= 0 or not math.isfinite(fundamental):
        raise MeasureError("no fundamental")
    harmonics = spectrum[[periods * order for order in range(2, highest + 1)]]
    return 100 * math.sqrt(float(np.sum(harmonics ** 2))) / fundamental
