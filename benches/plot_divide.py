"""div2 enable-to-lock plot"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

import measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["tank", "out", "rf", "enable", "supply", "idd", "iib", "vg", "gp", "gn"]
TITLES = {"wide": "wide mode", "lp": "low-power mode"}


def plot(folder, png, run="make sim", view="extracted core and bias"):
    """The enable-to-lock plot of one divide run folder, titled with the netlist and the run that made it."""
    folder = Path(folder)
    figure, axes = plt.subplots(3, 2, figsize=(11, 7), sharex=True)
    for column, (mode, file) in enumerate(measure.DIVIDE_RUNS.items()):
        wave = measure.read_waveforms(folder / file, COLUMNS)
        lock = measure.assess(wave)
        enable = measure.enable_time(wave)
        settle = measure.settle_time(lock, enable)
        time = wave["time"] * 1e9

        # tank and output
        axes[0, column].plot(time, wave["tank"], lw=0.5, label="tank")
        axes[0, column].plot(time, wave["out"], lw=0.5, label="output")
        axes[0, column].set_ylabel("differential (V)")
        axes[0, column].set_title(f"{TITLES[mode]}: locked {settle * 1e9:.1f} ns after en")
        axes[0, column].legend(loc="lower right", fontsize=8)

        # output phase against half the input
        error = (lock.phases - lock.final_deg + 180) % 360 - 180
        axes[1, column].plot(lock.times * 1e9, error, ".", ms=2)
        axes[1, column].axhspan(-measure.SETTLE_DEG, measure.SETTLE_DEG, color="0.85")
        axes[1, column].set_ylim(-60, 60)
        axes[1, column].set_ylabel("phase error (deg)")

        # bias nodes
        for name in ("vg", "gp", "gn"):
            axes[2, column].plot(time, wave[name], lw=0.7, label=name)
        axes[2, column].set_ylabel("V")
        axes[2, column].set_xlabel("time (ns)")
        axes[2, column].legend(loc="lower right", fontsize=8)
        for axis in axes[:, column]:
            axis.axvline(enable * 1e9, color="0.5", lw=0.7, ls="--")
            axis.grid(True, alpha=0.3)
        print(f"{mode}: en at {enable * 1e9:.2f} ns, phase within {measure.SETTLE_DEG:g} deg after "
              f"{settle * 1e9:.2f} ns, tank {lock.tank_vpp * 1e3:.0f} mVpp")

    figure.suptitle(f"div2 divide bench, 0 dBm at 4.88 GHz, {view}, corner {folder.name} ({run})", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=55)
    plt.close(figure)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_divide.py RUN_FOLDER PNG")
    try:
        plot(*sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"plot_divide: {error}")
