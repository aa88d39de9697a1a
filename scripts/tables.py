#!/usr/bin/env python3
# ==============================================================================
# tables.py  gm/ID and delay tables from ngspice
# ==============================================================================
"""Writes tables/mos_CORNER.csv, tables/gmid_CORNER.csv and tables/delay_CORNER.csv.

Every figure comes from an ngspice run of the kit's sg13_lv devices at the
locked corners, so a size in circuit/ can name the row behind it.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# ------------------------------------------------------------------------------
# Corners and sweep grid
# ------------------------------------------------------------------------------

CORNERS = {
    "typical": {"process": "tt", "vdd": 1.20, "temp": 27},
    "slow":    {"process": "ss", "vdd": 1.08, "temp": -40},
    "fast":    {"process": "ff", "vdd": 1.32, "temp": 105},
}
LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0]
WIDTH_UM = 2.0
VGS_STEP = 0.02
GMID_POINTS = [4, 6, 8, 10, 12, 15, 18]
LOADS_FF = [2, 5, 10, 20, 50]
INVERTER = {"wn_um": 0.5, "wp_um": 1.0, "l_um": 0.13}
EDGE_PS = 30


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "rror" in log.replace("Warning", ""):
        bad = [line for line in log.splitlines() if "rror" in line]
        raise SystemExit(f"ngspice failed on {name}: {bad[:3]}")
    return log


def models(corner):
    return f".lib {KIT}/models/cornerMOSlv.lib mos_{corner['process']}\n.temp {corner['temp']}\n"


# ------------------------------------------------------------------------------
# MOS sweep
# ------------------------------------------------------------------------------

def mos_deck(corner, device, data_file):
    sign = -1 if device == "pmos" else 1
    vds = sign * corner["vdd"] / 2
    lines = [f"* {device} sweep", models(corner), f"vg g 0 0", f"vd d 0 {vds}"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u")
        inner = f"@n.xm{index}.nsg13_lv_{device}"
        saves += [f"{inner}[{p}]" for p in ("ids", "gm", "gds", "cgg", "vdss", "vth")]
    lines.append(".save " + " ".join(saves))
    lines += [".control", f"dc vg 0 {sign * corner['vdd']} {sign * VGS_STEP}",
              f"wrdata {data_file} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path, columns):
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        # wrdata repeats the sweep value before every vector
        rows.append([values[0]] + values[1::2][:columns])
    return rows


def mos_rows(folder, corner_name, corner, device):
    data = f"{device}_{corner_name}.dat"
    run(folder, f"{device}_{corner_name}", mos_deck(corner, device, data))
    rows = []
    for values in read_wrdata(folder / data, 6 * len(LENGTHS_UM)):
        vgs = abs(values[0])
        for index, length in enumerate(LENGTHS_UM):
            ids, gm, gds, cgg, vdsat, vth = (abs(v) for v in values[1 + 6 * index: 7 + 6 * index])
            if ids < 1e-12 or gds <= 0 or cgg <= 0:
                continue
            rows.append({
                "device": device, "l_um": length, "vgs_v": round(vgs, 4),
                "id_ua_per_um": ids / WIDTH_UM * 1e6, "gm_id": gm / ids,
                "gm_gds": gm / gds, "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
                "vdsat_v": vdsat, "vth_v": vth,
            })
    return rows


def at_gmid(rows, target):
    """Interpolates one L's sweep to a gm/ID value, on the strong-inversion side."""
    for low, high in zip(rows, rows[1:]):
        if (low["gm_id"] - target) * (high["gm_id"] - target) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (target - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: (low[key] + share * (high[key] - low[key]) if isinstance(low[key], float) else low[key])
                    for key in low}
    return None


# ------------------------------------------------------------------------------
# Inverter delay
# ------------------------------------------------------------------------------

def delay_deck(corner, data_file):
    vdd = corner["vdd"]
    edge = EDGE_PS * 1e-12
    lines = ["* inverter delay", models(corner), f"vdd vdd 0 {vdd}",
             f"vin a 0 pulse(0 {vdd} 100p {edge} {edge} 400p 1n)"]
    measures = []
    for index, load in enumerate(LOADS_FF):
        lines.append(f"xn{index} y{index} a 0 0 sg13_lv_nmos w={INVERTER['wn_um']}u l={INVERTER['l_um']}u")
        lines.append(f"xp{index} y{index} a vdd vdd sg13_lv_pmos w={INVERTER['wp_um']}u l={INVERTER['l_um']}u")
        lines.append(f"cl{index} y{index} 0 {load}f")
        half = vdd / 2
        measures.append(f"meas tran fall{index} trig v(a) val={half} rise=1 targ v(y{index}) val={half} fall=1")
        measures.append(f"meas tran rise{index} trig v(a) val={half} fall=1 targ v(y{index}) val={half} rise=1")
    lines += [".control", "tran 1p 1n"] + measures
    names = " ".join(f"fall{i} rise{i}" for i in range(len(LOADS_FF)))
    lines += [f"echo {names} > {data_file}",
              "echo " + " ".join(f"$&fall{i} $&rise{i}" for i in range(len(LOADS_FF))) + f" >> {data_file}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_rows(folder, corner_name, corner):
    data = f"delay_{corner_name}.dat"
    run(folder, f"delay_{corner_name}", delay_deck(corner, data))
    names, values = (folder / data).read_text().split("\n")[:2]
    measured = dict(zip(names.split(), (float(v) for v in values.split())))
    return [{"stage": "inverter", "wn_um": INVERTER["wn_um"], "wp_um": INVERTER["wp_um"],
             "load_ff": load, "tphl_ps": measured[f"fall{i}"] * 1e12, "tplh_ps": measured[f"rise{i}"] * 1e12}
            for i, load in enumerate(LOADS_FF)]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(path, rows, banner):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {banner}, generated by scripts/tables.py (make tables)\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in row.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "tables"))
    parser.add_argument("--work", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    out, work = Path(args.out), Path(args.work)
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)

    for name in args.corner or list(CORNERS):
        corner = CORNERS[name]
        rows = mos_rows(work, name, corner, "nmos") + mos_rows(work, name, corner, "pmos")
        write(out / f"mos_{name}.csv", rows,
              f"sg13_lv MOS at {corner['process']} {corner['vdd']} V {corner['temp']} C, W {WIDTH_UM} um, |Vds| vdd/2")

        summary = []
        for device in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                sweep = [r for r in rows if r["device"] == device and r["l_um"] == length and r["vgs_v"] > 0.2]
                sweep.sort(key=lambda r: r["vgs_v"])
                for target in GMID_POINTS:
                    point = at_gmid(sweep, float(target))
                    if point:
                        point["gm_id"] = float(target)
                        summary.append(point)
        write(out / f"gmid_{name}.csv", summary, f"sg13_lv MOS at fixed gm/ID, {name} corner")
        write(out / f"delay_{name}.csv", delay_rows(work, name, corner),
              f"sg13_lv inverter delay against load, {name} corner, {EDGE_PS} ps input edge")
        print(f"tables: {name} done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
