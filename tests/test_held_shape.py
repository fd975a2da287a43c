# =============================================================================
# test_held_shape.py : tests of the held-shape law fit
# =============================================================================
import numpy as np
import pytest

import held_shape
from records import write


def held(tmp_path, exponent, weight, scale=-15e-6, offset=3e-6, levels=41, upto=1.0):
    u = np.linspace(0, upto, levels)
    current = scale * (np.exp(-exponent * u ** 2) + weight * u ** 2) + offset
    return write(tmp_path / "held.txt", ["u", "i(vcoil)"], u, current)


def figures(path, capsys, *options):
    held_shape.main([path, *options])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


@pytest.mark.parametrize("exponent, weight", [(1.14, 0.369), (1.30, 0.30), (0.95, 0.45)])
def test_known_law(tmp_path, capsys, exponent, weight):
    found = figures(held(tmp_path, exponent, weight), capsys)
    assert found["ep_held"] == pytest.approx(exponent, rel=1e-3)
    assert found["c_held"] == pytest.approx(weight, rel=1e-3)


def test_sign_and_offset_do_not_matter(tmp_path, capsys):
    found = figures(held(tmp_path, 1.2, 0.35, scale=20e-6, offset=-40e-6), capsys)
    assert found["ep_held"] == pytest.approx(1.2, rel=1e-3)


def test_levels_past_upto_are_left_out(tmp_path, capsys):
    u = np.linspace(0, 1, 41)
    current = np.exp(-1.14 * u ** 2) + 0.369 * u ** 2
    current[u > 0.99] += 0.01
    path = write(tmp_path / "held.txt", ["u", "i"], u, current)
    assert figures(path, capsys)["ep_held"] == pytest.approx(1.14, rel=1e-3)
    assert abs(figures(path, capsys, "--upto", "1")["ep_held"] - 1.14) > 0.01


def test_flat_current_fails(tmp_path, capsys):
    u = np.linspace(0, 1, 21)
    path = write(tmp_path / "held.txt", ["u", "i"], u, np.full_like(u, 1e-5))
    with pytest.raises(SystemExit):
        held_shape.main([path])
    assert "does not move" in capsys.readouterr().err


def test_too_few_levels_fail(tmp_path, capsys):
    with pytest.raises(SystemExit):
        held_shape.main([held(tmp_path, 1.14, 0.369, levels=4)])
    assert "held levels" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        held_shape.main([str(tmp_path / "absent.txt")])
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "held.txt"
    path.write_text("u i\n0 1\n0.1 x\n0.2 3\n")
    with pytest.raises(SystemExit):
        held_shape.main([str(path)])
    assert "unreadable" in capsys.readouterr().err
