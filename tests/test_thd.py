# =============================================================================
# test_thd.py : tests of the THD, frequency and amplitude script
# =============================================================================
import math

import numpy as np
import pytest

import thd
from records import uneven_time, write

FREQUENCY = 97e3
AMPLITUDE = 100e-6


def cosine(time, harmonics=(), phase=0.3, offset=1e-6):
    angle = 2 * math.pi * FREQUENCY * time + phase
    current = offset + AMPLITUDE * np.cos(angle)
    for order, share, shift in harmonics:
        current += share * AMPLITUDE * np.cos(order * angle + shift)
    return current


def record(tmp_path, harmonics=(), power=1.9e-3, stop=100e-6):
    time = uneven_time(stop, 20e-9)
    watts = np.full_like(time, power)
    return write(tmp_path / "tran.txt", ["time", "i(vcoil)", "pwr"], time, cosine(time, harmonics), watts)


def figures(path, capsys, *options):
    thd.main([path, *options])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


# Known answers

def test_pure_cosine(tmp_path, capsys):
    found = figures(record(tmp_path), capsys)
    assert found["thd_pct"] < 0.02
    assert found["freq_khz"] == pytest.approx(97.0, rel=2e-4)
    assert found["amp_ua"] == pytest.approx(100.0, rel=2e-3)
    assert found["power_mw"] == pytest.approx(1.9, rel=1e-6)


@pytest.mark.parametrize("order, share", [(2, 0.01), (3, 0.005), (7, 0.002), (20, 0.004)])
def test_single_harmonic(tmp_path, capsys, order, share):
    found = figures(record(tmp_path, [(order, share, 1.1)]), capsys)
    assert found["thd_pct"] == pytest.approx(100 * share, abs=0.02)


def test_root_sum_of_squares(tmp_path, capsys):
    found = figures(record(tmp_path, [(2, 0.006, 0.0), (3, 0.008, 2.0)]), capsys)
    assert found["thd_pct"] == pytest.approx(1.0, abs=0.02)


def test_harmonic_above_twenty_is_left_out(tmp_path, capsys):
    found = figures(record(tmp_path, [(21, 0.02, 0.0)]), capsys)
    assert found["thd_pct"] < 0.05


def test_sign_of_harmonic_does_not_matter(tmp_path, capsys):
    plus = figures(record(tmp_path, [(2, 0.01, 0.0)]), capsys)["thd_pct"]
    minus = figures(record(tmp_path, [(2, -0.01, 0.0)]), capsys)["thd_pct"]
    assert plus == pytest.approx(minus, abs=1e-3)


def test_window_starts_at_from(tmp_path, capsys):
    time = uneven_time(100e-6, 20e-9)
    current = cosine(time, [(2, 0.05, 0.0)])
    late = time >= 30e-6
    current[late] = cosine(time[late])
    path = write(tmp_path / "tran.txt", ["time", "i", "p"], time, current, np.full_like(time, 1e-3))
    assert figures(path, capsys, "--from", "30e-6")["thd_pct"] < 0.05
    assert figures(path, capsys, "--from", "0")["thd_pct"] > 1.0


def test_second_harmonic_in_phase(tmp_path, capsys):
    found = figures(record(tmp_path, [(2, 0.012, 0.0)]), capsys)
    assert found["h2_inphase_pct"] == pytest.approx(1.2, abs=0.01)
    assert abs(found["h2_quadrature_pct"]) < 0.01


def test_second_harmonic_in_quadrature(tmp_path, capsys):
    found = figures(record(tmp_path, [(2, 0.007, math.pi / 2)]), capsys)
    assert found["h2_quadrature_pct"] == pytest.approx(0.7, abs=0.01)
    assert abs(found["h2_inphase_pct"]) < 0.01


def test_second_harmonic_sign(tmp_path, capsys):
    minus = figures(record(tmp_path, [(2, -0.004, 0.0)]), capsys)["h2_inphase_pct"]
    plus = figures(record(tmp_path, [(2, 0.009, 0.0)]), capsys)["h2_inphase_pct"]
    assert minus == pytest.approx(-0.4, abs=0.01)
    assert plus == pytest.approx(0.9, abs=0.01)


def test_dc_against_amplitude(tmp_path, capsys):
    time = uneven_time(100e-6, 20e-9)
    path = write(tmp_path / "tran.txt", ["time", "i", "p"], time, cosine(time, offset=-12e-6),
                 np.full_like(time, 1e-3))
    assert figures(path, capsys)["dc_pct"] == pytest.approx(-12.0, abs=0.05)


def valid_record(tmp_path, valid):
    time = uneven_time(110e-6, 20e-9)
    current = cosine(time, [(2, 0.05, 0.0)])
    late = time >= 42e-6
    current[late] = cosine(time[late])
    return write(tmp_path / "tran.txt", ["time", "i", "p", "valid"], time, current,
                 np.full_like(time, 1e-3), valid(time))


def test_window_starts_at_valid(tmp_path, capsys):
    path = valid_record(tmp_path, lambda time: np.where(time > 42e-6, 1.2, 0.0))
    assert figures(path, capsys, "--from", "0", "--after-valid")["thd_pct"] < 0.05
    assert figures(path, capsys, "--from", "0")["thd_pct"] > 1.0


def test_window_takes_the_later_of_valid_and_from(tmp_path, capsys):
    path = valid_record(tmp_path, lambda time: np.where(time > 20e-6, 1.2, 0.0))
    assert figures(path, capsys, "--from", "0", "--after-valid")["thd_pct"] > 1.0
    assert figures(path, capsys, "--from", "42e-6", "--after-valid")["thd_pct"] < 0.05


# Failures

def test_valid_never_high_fails(tmp_path, capsys):
    path = valid_record(tmp_path, lambda time: np.zeros_like(time))
    with pytest.raises(SystemExit):
        thd.main([path, "--after-valid"])
    assert "VALID" in capsys.readouterr().err


def test_valid_column_missing_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        thd.main([record(tmp_path), "--after-valid"])
    assert "columns" in capsys.readouterr().err


def test_negative_power_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        thd.main([record(tmp_path, power=-1.9e-3)])
    assert stop.value.code == 2


def test_too_few_periods_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        thd.main([record(tmp_path, stop=60e-6)])
    assert "whole periods" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        thd.main([str(tmp_path / "absent.txt")])
    assert "cannot read" in capsys.readouterr().err


def test_empty_file_fails(tmp_path, capsys):
    (tmp_path / "tran.txt").write_text("")
    with pytest.raises(SystemExit):
        thd.main([str(tmp_path / "tran.txt")])
    assert "no waveform" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "tran.txt"
    path.write_text("time i p\n0 1 2\n1e-9 x 2\n2e-9 3 2\n")
    with pytest.raises(SystemExit):
        thd.main([str(path)])
    assert "unreadable" in capsys.readouterr().err


def test_headerless_file_fails(tmp_path, capsys):
    path = tmp_path / "tran.txt"
    path.write_text("0 1 2\n1e-9 2 2\n2e-9 3 2\n3e-9 3 2\n")
    with pytest.raises(SystemExit):
        thd.main([str(path)])
    assert "header" in capsys.readouterr().err
