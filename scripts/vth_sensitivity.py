#!/usr/bin/env python3
# =============================================================================
# vth_sensitivity.py : threshold-mismatch budget of the triangle vertices
# =============================================================================
"""Usage: vth_sensitivity.py BASE WORK OUT.md [JOBS]

BASE holds run.sp and cells.spice of the triangle bench at one corner, as
`signoff sim signoff/ducova.toml triangle --corner tt --samples 0 --out DIR`
writes them under DIR/spec/triangle/tt. In a folder of WORK for each run,
the deck runs once as it is and once for each MOS device below with a 1 mV
source in series with its gate, which moves its threshold by 1 mV. Each
figure's change per mV times the kit's threshold sigma of that device,
A_VT / sqrt(W L m) with A_VT = 7 mV um for sg13_hv_nmos and 4.5 mV um for
sg13_hv_pmos (sg13g2_moshv_mismatch.lib), is its share of the figure's
sigma; the root sum of squares of the shares is the threshold part of the
sigma. Mobility, resistor and HBT mismatch are left out. The table goes to
OUT.md, which this script writes.
"""
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

DEVICES = {
    "tri_osc": "XM1A XM1B XMP1A XMP1B XM1T XMP2 XMN2 XMPT XMPS XMPS2 XMNSD XMNS XM2A XM2B",
    "wincomp": "XMFC XMNFC XMFH XMNFH XMFL XMNFL XMHA XMHB XMHT XMPHA XMPHB XMPHS XMNHS "
               "XMLA XMLB XMPLT XMNLA XMNLB XMNLS XMPLS XMNWB XMPWB XMPFR XMNFR XMNL",
}
FIGURES = ["tri_bottom_pct", "tri_top_pct", "tri_asym_pct", "hold_zero_pct",
           "bottom_vertex_pct", "top_vertex_pct"]
A_VT = {"sg13_hv_nmos": 7.0, "sg13_hv_pmos": 4.5}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def um(text):
    """a length such as 24u, in um."""
    return float(text.rstrip("u")) if text.endswith("u") else float(text) * 1e6


def sigma_vth(fields):
    """threshold sigma in mV of one instance line split into fields."""
    params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
    area = um(params["w"]) * um(params["l"]) * int(params.get("m", "1"))
    return A_VT[fields[5]] / math.sqrt(area)


def variants(cells):
    """(name, sigma in mV, cells text) for each device, gate moved by 1 mV."""
    lines = cells.split("\n")
    out = []
    for cell, names in DEVICES.items():
        for name in names.split():
            current, text, sigma = None, [], None
            for line in lines:
                fields = line.split()
                if line.startswith(".subckt"):
                    current = fields[1]
                if current == cell and fields and fields[0] == name:
                    sigma = sigma_vth(fields)
                    gate = fields[2]
                    fields[2] = gate + "_vth"
                    text.append(" ".join(fields))
                    text.append("Vvth_%s %s_vth %s 1m" % (name, gate, gate))
                    continue
                text.append(line)
            if sigma is None:
                sys.exit("vth_sensitivity: %s has no device %s" % (cell, name))
            out.append(("%s.%s" % (cell, name), sigma, "\n".join(text)))
    return out


def run(folder):
    """ngspice on folder/run.sp; the printed figures."""
    with open(os.path.join(folder, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    text = open(os.path.join(folder, "run.log")).read()
    values = {}
    for key in FIGURES:
        match = re.search(r"^%s\s*=\s*(\S+)" % key, text, re.M)
        if not match:
            sys.exit("vth_sensitivity: no %s in %s/run.log" % (key, folder))
        values[key] = float(match.group(1))
    return values


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    base, work, table = sys.argv[1:4]
    jobs = int(sys.argv[4]) if len(sys.argv) == 5 else os.cpu_count()
    deck = open(os.path.join(base, "run.sp")).read()
    cells = open(os.path.join(base, "cells.spice")).read()
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    runs = [("nominal", None, cells)] + variants(cells)
    shutil.rmtree(work, ignore_errors=True)
    for name, _, text in runs:
        folder = os.path.join(work, name)
        os.makedirs(folder)
        open(os.path.join(folder, "run.sp"), "w").write(deck)
        open(os.path.join(folder, "cells.spice"), "w").write(text)
        open(os.path.join(folder, ".spiceinit"), "w").write(
            "".join("osdi '%s'\n" % os.path.join(osdi, f) for f in OSDI))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run, [os.path.join(work, r[0]) for r in runs]))
    nominal = results[0]
    rows = []
    for (name, sigma, _), values in zip(runs[1:], results[1:]):
        rows.append((name, sigma, [(values[k] - nominal[k]) * sigma for k in FIGURES]))
    rows.sort(key=lambda r: -(r[2][0] ** 2 + r[2][1] ** 2))
    total = [math.sqrt(sum(r[2][i] ** 2 for r in rows)) for i in range(len(FIGURES))]
    out = ["<!-- written by scripts/vth_sensitivity.py; do not edit -->",
           "",
           "Share of each device's threshold sigma in the sigma of the triangle",
           "figures, in percent of I_p (triangle bench at %s, schematic)." % os.path.basename(base.rstrip("/")),
           "",
           "| device | sigma V_th (mV) | " + " | ".join(FIGURES) + " |",
           "|---|---|" + "---|" * len(FIGURES)]
    for name, sigma, shares in rows:
        out.append("| %s | %.3f | %s |" % (name, sigma, " | ".join("%+.4f" % s for s in shares)))
    out.append("| root sum of squares | | %s |" % " | ".join("%.4f" % t for t in total))
    open(table, "w").write("\n".join(out) + "\n")
    print("\n".join(out))


if __name__ == "__main__":
    main()
