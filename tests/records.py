# =============================================================================
# records.py : synthetic ngspice records for the measurement tests
# =============================================================================
import numpy as np


def write(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def uneven_time(stop, step, seed=7):
    """Time points with uneven steps, as a variable-step transient gives."""
    generator = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * generator.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]
