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
    return save(tmp_path / "wake.txt", time, current, valid, enable)


def save(path, time, current, valid, enable, power=None, vce=None):
    power = np.full_like(time, 2e-3) if power is None else power
    vce = np.full_like(time, 0.9) if vce is None else vce
    return write(path, ["time", "i", "pwr", "valid", "en", "vce"], time, current, power, valid, enable, vce)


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
    found = figures(wake_record(tmp_path, envelope, valid_at=60e-6), capsys)
    assert found["wake_us"] == pytest.approx(62.5, abs=0.1)


def test_start_up_spike_does_not_move_the_level(tmp_path, capsys):
    # a 1 mA spike, ringing out by 25 us, must not hide the settled periods
    def envelope(time):
        return 100e-6 * np.ones_like(time)

    path = wake_record(tmp_path, envelope, valid_at=50e-6)
    time, current, _, valid, enable, _ = np.loadtxt(path, skiprows=1).T
    ringing = (time > 15e-6) & (time < 25e-6)
    current[ringing] += 1e-3 * np.exp(-(time[ringing] - 15e-6) / 2e-6) * np.sin(2 * np.pi * 11e6 * time[ringing])
    path = save(tmp_path / "spike.txt", time, current, valid, enable)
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
    path = save(tmp_path / "held.txt", time, current, valid, enable)
    found = figures(path, capsys)
    assert found["wake_us"] == pytest.approx(32.5, abs=0.1)
    assert found["valid_margin_us"] == pytest.approx(2.5, abs=0.1)


# Running figures between VALID and EN falling

def running_record(tmp_path, second=0.0, phase=0.0, power=None, vce=None):
    # 100 uA at 100 kHz from 15 us, VALID at 40 us, EN falls at 110 us
    time = uneven_time(120e-6, 20e-9)
    running = (time > 15e-6) & (time < DISABLE)
    angle = 2 * math.pi * (time - ENABLE) / PERIOD
    current = np.where(running, 100e-6 * (np.cos(angle) + second * np.cos(2 * angle + phase)), 0.0)
    enable = np.where((time > ENABLE) & (time < DISABLE), 1.2, 0.0)
    valid = np.where((time > 40e-6) & (time < DISABLE + 200e-9), 1.2, 0.0)
    return save(tmp_path / "run.txt", time, current, valid, enable, power, vce)


def test_running_figures_of_a_known_record(tmp_path, capsys):
    found = figures(running_record(tmp_path, second=0.01), capsys)
    assert found["thd_pct"] == pytest.approx(1.0, rel=0.02)
    assert found["h2_inphase_pct"] == pytest.approx(1.0, rel=0.02)
    assert found["freq_khz"] == pytest.approx(100.0, rel=1e-3)
    assert found["amp_ua"] == pytest.approx(100.0, rel=0.02)
    assert found["power_mw"] == pytest.approx(2.0, rel=1e-3)
    # rising crossings at 47.5 us to 107.5 us
    assert found["running_periods"] == 6


def test_second_harmonic_sign_follows_its_phase(tmp_path, capsys):
    found = figures(running_record(tmp_path, second=0.005, phase=math.pi), capsys)
    assert found["h2_inphase_pct"] == pytest.approx(-0.5, rel=0.02)


def test_power_and_vce_are_read_between_valid_and_en_falling(tmp_path, capsys):
    time = uneven_time(120e-6, 20e-9)
    # power is four times higher and V_CE higher before VALID and after EN falls, outside the span
    power = np.where((time > 40e-6) & (time < DISABLE), 1e-3, 4e-3)
    vce = np.where((time > 40e-6) & (time < DISABLE), 0.8, 1.25)
    vce = np.where((time > 60e-6) & (time < 61e-6), 0.95, vce)
    found = figures(running_record(tmp_path, power=power, vce=vce), capsys)
    assert found["power_mw"] == pytest.approx(1.0, rel=1e-3)
    assert found["vce_running_v"] == pytest.approx(0.95, abs=1e-6)


def test_valid_too_late_for_a_whole_period_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        wakeup.main([wake_record(tmp_path, settling(5e-6), valid_at=105e-6)])
    assert "whole period" in capsys.readouterr().err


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
    path.write_text("time i pwr valid en vce\n0 0 0 0 0 0\n1e-9 0 0 0 0\n2e-9 0 0 0 0 0\n")
    with pytest.raises(SystemExit):
        wakeup.main([str(path)])
    assert "short rows" in capsys.readouterr().err
