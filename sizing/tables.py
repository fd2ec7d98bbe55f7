"""gm/ID and delay tables on the kit"""
import argparse
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from kit import CORNERS, header

LENGTHS = [0.15, 0.18, 0.3, 0.5]
WIDTH = 2.0
VDS = 0.6
INVERTER_WIDTHS = [0.42, 1.0, 2.0]
LOADS_FF = [5, 20, 50, 100, 200]


def run_ngspice(deck, folder):
    path = Path(folder) / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit("ngspice failed")
    return result.stdout


def transistor_deck(kind, length, corner):
    device = f"sky130_fd_pr__{kind}_01v8"
    sign = 1 if kind == "nfet" else -1
    prefix = f"@m.xm.m{device}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    return f"""gm/ID sweep {kind} L={length}
{header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 {device} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save {prefix}[id] {prefix}[gm] {prefix}[gds] {prefix}[cgg]
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata sweep.txt abs({prefix}[id]) {prefix}[gm] {prefix}[gds] {prefix}[cgg]
.endc
.end
"""


def inverter_deck(width_n, load_ff, corner):
    width_p = 2.5 * width_n
    nfet = (f"w={width_n} l=0.15 ad={width_n * 0.29:.4f} as={width_n * 0.29:.4f} "
            f"pd={2 * (width_n + 0.29):.4f} ps={2 * (width_n + 0.29):.4f}")
    pfet = (f"w={width_p} l=0.15 ad={width_p * 0.29:.4f} as={width_p * 0.29:.4f} "
            f"pd={2 * (width_p + 0.29):.4f} ps={2 * (width_p + 0.29):.4f}")
    half = CORNERS[corner][5] / 2
    return f"""inverter delay Wn={width_n} C={load_ff}f
{header(corner)}
vdd vdd 0 {{vdd}}
vin a 0 pulse(0 {{vdd}} 0.2n 50p 50p 2n 4n)
xp y a vdd vdd sky130_fd_pr__pfet_01v8 {pfet}
xn y a 0 0 sky130_fd_pr__nfet_01v8 {nfet}
cl y 0 {load_ff}f
.control
set num_threads=1
tran 1p 4.4n
meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
echo "delay $&fall $&rise"
.endc
.end
"""


def transistor_rows(corner):
    rows = []
    for kind in ("nfet", "pfet"):
        for length in LENGTHS:
            with tempfile.TemporaryDirectory() as folder:
                run_ngspice(transistor_deck(kind, length, corner), folder)
                data = np.loadtxt(Path(folder) / "sweep.txt")
            vgs = np.abs(data[:, 0])
            current, gm, gds, cgg = data[:, 1], np.abs(data[:, 3]), np.abs(data[:, 5]), np.abs(data[:, 7])
            keep = current > 1e-9
            for values in zip(vgs[keep], current[keep], gm[keep], gds[keep], cgg[keep]):
                v, i, g, go, c = values
                rows.append({
                    "device": kind, "l_um": length, "vgs": round(v, 3),
                    "id_per_um": i / WIDTH, "gm_id": g / i,
                    "ft_ghz": g / (2 * np.pi * c) / 1e9 if c > 0 else float("nan"),
                    "gm_gds": g / go if go > 0 else float("nan"),
                })
            print(f"swept {kind} L={length} um at {corner}", flush=True)
    return rows


def delay_rows(corner):
    rows = []
    for width in INVERTER_WIDTHS:
        for load in LOADS_FF:
            with tempfile.TemporaryDirectory() as folder:
                log = run_ngspice(inverter_deck(width, load, corner), folder)
            fields = [line.split() for line in log.splitlines() if line.startswith("delay ")]
            if not fields:
                raise SystemExit(f"no delay measured for Wn={width} C={load}f")
            fall, rise = float(fields[-1][1]), float(fields[-1][2])
            rows.append({"wn_um": width, "wp_um": 2.5 * width, "load_ff": load,
                         "fall_ps": fall * 1e12, "rise_ps": rise * 1e12})
        print(f"timed inverter Wn={width} um at {corner}", flush=True)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot(gmid_rows, delay_rows_, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for kind, style in (("nfet", "-"), ("pfet", "--")):
        for length in LENGTHS:
            rows = [r for r in gmid_rows if r["device"] == kind and r["l_um"] == length]
            gm_id = np.array([r["gm_id"] for r in rows])
            density = np.array([r["id_per_um"] for r in rows])
            ft = np.array([r["ft_ghz"] for r in rows])
            keep = (gm_id > 3) & (gm_id < 28) & (density > 5e-8)
            label = f"{kind} L={length}"
            axes[0].semilogy(gm_id[keep], density[keep] * 1e6, style, label=label)
            axes[1].plot(gm_id[keep], ft[keep], style, label=label)
    axes[0].set_xlabel("gm/ID (1/V)")
    axes[0].set_ylabel("ID/W (uA/um)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("fT (GHz)")
    axes[0].legend(fontsize=7)
    for width in INVERTER_WIDTHS:
        rows = [r for r in delay_rows_ if r["wn_um"] == width]
        axes[2].plot([r["load_ff"] for r in rows],
                     [(r["fall_ps"] + r["rise_ps"]) / 2 for r in rows], "o-", label=f"Wn={width}")
    axes[2].set_xlabel("load (fF)")
    axes[2].set_ylabel("inverter delay (ps)")
    axes[2].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"sky130 nfet_01v8 / pfet_01v8, |VDS| = {VDS} V, tt 1.8 V 27 C (make tables)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=70)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--png", default=None)
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    gmid = transistor_rows(options.corner)
    write_csv(out / f"gmid_{options.corner}.csv", gmid)
    delays = delay_rows(options.corner)
    write_csv(out / f"delay_{options.corner}.csv", delays)
    print(f"wrote {out}/gmid_{options.corner}.csv and delay_{options.corner}.csv")

    if options.png:
        plot(gmid, delays, options.png)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
