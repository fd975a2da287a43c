# =============================================================================
# test_vth_sensitivity.py : tests of the threshold-mismatch budget script
# =============================================================================
import importlib.util
import math
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "vth_sensitivity.py"
spec = importlib.util.spec_from_file_location("vth_sensitivity", SCRIPT)
vth = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vth)

CELLS = "\n".join([
    ".subckt wincomp VDDA VSS CT VH",
    "XMHA HA FH HT VSS sg13_hv_nmos w=24u l=12u ng=1 m=1 as=8.16p ad=8.16p",
    "XMPHA HA HA VDDA VDDA sg13_hv_pmos w=12u l=12u ng=1 m=1 as=4.08p ad=4.08p",
    ".ends wincomp",
    ".subckt tri_osc VDDA VSS X VI",
    "XMHA O1 VI T1 VSS sg13_hv_nmos w=4u l=2u ng=1 m=8 as=1.36p ad=1.36p",
    ".ends tri_osc",
])


def test_sigma_follows_the_gate_area():
    nmos = "XMHA HA FH HT VSS sg13_hv_nmos w=24u l=12u ng=1 m=1".split()
    pmos = "XMP O O VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=2".split()
    assert vth.sigma_vth(nmos) == pytest.approx(7.0 / math.sqrt(288))
    assert vth.sigma_vth(pmos) == pytest.approx(4.5 / 4.0)


def test_gate_source_goes_to_the_named_cell_only(monkeypatch):
    monkeypatch.setattr(vth, "DEVICES", {"wincomp": "XMHA XMPHA"})
    runs = {name: (sigma, text) for name, sigma, text in vth.variants(CELLS)}
    sigma, text = runs["wincomp.XMHA"]
    assert sigma == pytest.approx(7.0 / math.sqrt(288))
    assert "XMHA HA FH_vth HT VSS" in text
    assert "Vvth_XMHA FH_vth FH 1m" in text
    assert "XMHA O1 VI T1 VSS" in text
    # a diode-connected device moves only its gate
    assert "XMPHA HA HA_vth VDDA VDDA" in runs["wincomp.XMPHA"][1]


def test_missing_device_stops(monkeypatch):
    monkeypatch.setattr(vth, "DEVICES", {"wincomp": "XMNONE"})
    with pytest.raises(SystemExit):
        vth.variants(CELLS)
