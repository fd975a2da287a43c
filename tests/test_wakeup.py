# =============================================================================
# test_wakeup.py : tests of the wake-up script
# =============================================================================
import math

import numpy as np
import pytest

import wakeup
from records import uneven_time, write

PERIOD = 10e-6
ENABLE = 10e-6
DISABLE = 110e-6


def wake_record(tmp_path, envelope, valid_at, stop=120e-6, hold=None):
    time = uneven_time(stop, 20e-9)
    running = (time > ENABLE + 5e-6) & (time < DISABLE)
    current = np.where(running, envelope(time) * np.cos(2 * math.pi * (time - ENABLE) / PERIOD), 0.0)
    if hold is not None:
        current = np.where(running, hold, 0.0)
    enable = np.where((time > ENABLE) & (time < DISABLE), 1.2, 0.0)
    valid = np.where((time > valid_at) & (time < DISABLE + 200e-9), 1.2, 0.0)
    return write(tmp_path / "wake.txt", ["time", "i", "valid", "en"], time, current, valid, enable)


def figures(path, capsys):
    wakeup.main([path])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def settling(tau):
    return lambda time: 100e-6 * (1 - np.exp(-(time - ENABLE) / tau))


# Known answers

def test_settled_envelope(tmp_path, capsys):
    # Periods start every 5 us from 17.5 us, and the one from 27.5 us swings 1.25 % short
    found = figures(wake_record(tmp_path, settling(5e-6), valid_at=50e-6), capsys)
    assert found["wake_us"] == pytest.approx(22.5, abs=0.1)
    assert found["valid_us"] == pytest.approx(40.0, abs=0.1)
    assert found["valid_margin_us"] == pytest.approx(17.5, abs=0.1)
    assert found["valid_clear_ns"] == pytest.approx(200.0, abs=30.0)


def test_slower_envelope_settles_later(tmp_path, capsys):
    fast = figures(wake_record(tmp_path, settling(3e-6), valid_at=70e-6), capsys)["wake_us"]
    slow = figures(wake_record(tmp_path, settling(8e-6), valid_at=70e-6), capsys)["wake_us"]
    assert fast < slow
    assert slow - fast >= 9.0


def test_early_valid_has_negative_margin(tmp_path, capsys):
    found = figures(wake_record(tmp_path, settling(8e-6), valid_at=25e-6), capsys)
    assert found["valid_margin_us"] < 0


@pytest.mark.parametrize("bump", [1.03, 0.97])
def test_late_excursion_either_way_counts(tmp_path, capsys, bump):
    def envelope(time):
        level = 100e-6 * np.ones_like(time)
        return np.where((time > 66e-6) & (time < 74e-6), level * bump, level)

    # The periods from 62.5 us and 67.5 us hold the peak at 70 us
    found = figures(wake_record(tmp_path, envelope, valid_at=100e-6), capsys)
    assert found["wake_us"] == pytest.approx(62.5, abs=0.1)


def test_start_up_spike_does_not_move_the_level(tmp_path, capsys):
    # a 1 mA spike, ringing out by 25 us, must not hide the settled periods
    def envelope(time):
        return 100e-6 * np.ones_like(time)

    path = wake_record(tmp_path, envelope, valid_at=50e-6)
    time, current, valid, enable = np.loadtxt(path, skiprows=1).T
    ringing = (time > 15e-6) & (time < 25e-6)
    current[ringing] += 1e-3 * np.exp(-(time[ringing] - 15e-6) / 2e-6) * np.sin(2 * np.pi * 11e6 * time[ringing])
    path = write(tmp_path / "spike.txt", ["time", "i", "valid", "en"], time, current, valid, enable)
    found = figures(path, capsys)
    assert found["wake_us"] == pytest.approx(17.5, abs=0.1)


def test_held_peak_then_release(tmp_path, capsys):
    # Held at the peak until 40 us, then running from the peak: the period from
    # the first falling crossing at 42.5 us is whole and settled.
    time = uneven_time(120e-6, 20e-9)
    running = (time > 15e-6) & (time < DISABLE)
    released = time > 40e-6
    current = np.where(running, np.where(released, np.cos(2 * math.pi * (time - 40e-6) / PERIOD), 1.0), 0.0) * 100e-6
    enable = np.where((time > ENABLE) & (time < DISABLE), 1.2, 0.0)
    valid = np.where((time > 45e-6) & (time < DISABLE + 200e-9), 1.2, 0.0)
    path = write(tmp_path / "held.txt", ["time", "i", "valid", "en"], time, current, valid, enable)
    found = figures(path, capsys)
    assert found["wake_us"] == pytest.approx(32.5, abs=0.1)
    assert found["valid_margin_us"] == pytest.approx(2.5, abs=0.1)


# Failures

def test_held_level_never_settles(tmp_path, capsys):
    with pytest.raises(SystemExit):
        wakeup.main([wake_record(tmp_path, settling(5e-6), valid_at=50e-6, hold=100e-6)])
    assert "whole periods" in capsys.readouterr().err


def test_valid_that_never_rises_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        wakeup.main([wake_record(tmp_path, settling(5e-6), valid_at=200e-6)])
    assert "VALID never rises" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        wakeup.main([str(tmp_path / "absent.txt")])
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    path.write_text("time i valid en\n0 0 0 0\n1e-9 0 0\n2e-9 0 0 0\n")
    with pytest.raises(SystemExit):
        wakeup.main([str(path)])
    assert "short rows" in capsys.readouterr().err
