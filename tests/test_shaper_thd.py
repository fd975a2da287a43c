# =============================================================================
# test_shaper_thd.py : tests of the DC-swept shaper THD script
# =============================================================================
import numpy as np
import pytest

import shaper_thd
from records import write

DRIVE = np.linspace(0, 20e-6, 201)
U = DRIVE / DRIVE[-1]


def figures(tmp_path, capsys, on, off):
    first = write(tmp_path / "on.txt", ["i-sweep", "i(vsum)"], DRIVE, on)
    second = write(tmp_path / "off.txt", ["i-sweep", "i(vsum)"], DRIVE, off)
    shaper_thd.main([first, second])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def test_cosine_of_u_has_no_distortion(tmp_path, capsys):
    curve = 50e-6 * np.cos(np.pi * U)
    found = figures(tmp_path, capsys, curve, curve)
    assert found["thd_dc_selft1_pct"] < 0.01
    assert found["thd_selft_diff_pp"] == pytest.approx(0, abs=1e-9)


def test_refitted_law(tmp_path, capsys):
    # exp(-1.14 u^2) + 0.369 u^2 is the refitted law, 0.062 % THD
    curve = 100e-6 * (np.exp(-1.14 * U ** 2) + 0.369 * U ** 2)
    found = figures(tmp_path, capsys, curve, curve)
    assert found["thd_dc_selft1_pct"] == pytest.approx(0.062, abs=0.004)


def test_difference_has_its_sign(tmp_path, capsys):
    clean = np.cos(np.pi * U)
    bent = clean + 0.01 * np.cos(2 * np.pi * U)
    forward = figures(tmp_path, capsys, bent, clean)
    backward = figures(tmp_path, capsys, clean, bent)
    assert forward["thd_dc_selft1_pct"] == pytest.approx(1.0, abs=0.02)
    assert forward["thd_selft_diff_pp"] == pytest.approx(1.0, abs=0.02)
    assert backward["thd_selft_diff_pp"] == pytest.approx(-1.0, abs=0.02)


def test_falling_sweep_fails(tmp_path, capsys):
    path = write(tmp_path / "on.txt", ["i-sweep", "i"], DRIVE[::-1].copy(), DRIVE)
    with pytest.raises(SystemExit):
        shaper_thd.main([path, path])
    assert "does not increase" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        shaper_thd.main([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")])
    assert "cannot read" in capsys.readouterr().err
