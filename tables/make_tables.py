#!/usr/bin/env python3
"""Generates the gm/ID, gate-capacitance and inverter-delay tables (build/tables/CORNER/*.csv) from ngspice runs."""

import argparse
import os
import pathlib
import subprocess

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
DECKS = ("gmid.sp", "caps.sp", "delay.sp")
WIDTH_UM = 10.0


def spiceinit(folder):
    osdi = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    lines = ["set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, corner):
    for deck in DECKS:
        text = (HERE / deck).read_text().replace("mos_tt", f"mos_{corner}")
        (folder / deck).write_text(text)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        if done.returncode or "rror" in done.stdout:
            raise SystemExit(f"ngspice failed on {deck} at {corner}:\n{done.stdout[-2000:]}")


def gmid_table(folder, device):
    rows = []
    for path in sorted(folder.glob(f"{device}_*u")):
        length = path.name.split("_", 1)[1]
        data = np.loadtxt(path, skiprows=1)
        vgs = np.abs(data[:, 0] - (1.2 if device == "pmos" else 0.0))
        current = np.abs(data[:, 1])
        gm = np.abs(np.gradient(current, vgs))
        for v, i, g in zip(vgs, current, gm):
            rows.append(f"{length},{v:.3f},{i / WIDTH_UM:.5e},{g / i:.3f}")
    (folder / f"{device}_gmid.csv").write_text("l,vgs,id_per_um,gm_id\n" + "\n".join(rows) + "\n")


def caps_table(folder):
    rows = []
    for path in sorted(folder.glob("cgg_*u")):
        length = path.name.split("_", 1)[1]
        cgg = np.loadtxt(path, skiprows=1)[1]
        area = WIDTH_UM * float(length.rstrip("u"))
        rows.append(f"{length},{cgg * 1e15:.3f},{cgg * 1e15 / area:.4f}")
    (folder / "nmos_cgg.csv").write_text("l,cgg_ff_w10,cgg_ff_per_um2\n" + "\n".join(rows) + "\n")


def delay_table(folder):
    rows = ["wn,tphl_ps,tplh_ps"]
    for line in (folder / "fo4.txt").read_text().split("\n"):
        if line.startswith("fo4"):
            fields = dict(word.split("=") for word in line.split()[1:])
            rows.append(f"{fields['wn']},{float(fields['tphl']) * 1e12:.1f},{float(fields['tplh']) * 1e12:.1f}")
    (folder / "inverter_fo4.csv").write_text("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    folder = pathlib.Path(args.out, args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fo4.txt").unlink(missing_ok=True)
    spiceinit(folder)
    simulate(folder, args.corner)
    gmid_table(folder, "nmos")
    gmid_table(folder, "pmos")
    caps_table(folder)
    delay_table(folder)
    print(f"tables in {folder}")


if __name__ == "__main__":
    main()
