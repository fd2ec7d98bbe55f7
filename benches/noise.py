"""div2 output noise"""

import sys
from pathlib import Path

import numpy as np

import simulate

# the 2.44 GHz output plus 1 MHz
OFFSET_GHZ = 2.441
MODES = {"wide": 1, "lp": 0}


def spectrum(path):
    """Frequency and density columns of a noise run, read back from wrdata."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise simulate.SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise simulate.SimulationError(f"{path}: not a noise spectrum")
    return data[:, 0], data[:, 1]


def at_offset(path):
    frequency, density = spectrum(path)
    if not frequency[0] < OFFSET_GHZ * 1e9 < frequency[-1]:
        raise simulate.SimulationError(f"{path}: the sweep misses {OFFSET_GHZ} GHz")
    return float(np.interp(OFFSET_GHZ * 1e9, frequency, density))


def main():
    folder = Path(simulate.given("DIR"))
    vdd = simulate.given("VDD")
    print(f"noise: corner {simulate.given('CORNER')}, en high, no input", file=sys.stderr, flush=True)

    # three noise runs a mode: output and tank near the offset, and the tank over a wide band
    # The wide-band total is integrated from the spectrum, as in benches/seed.sp.
    control, plot = [], 0
    for mode, level in MODES.items():
        control += [f"alterparam mode = {level}", "reset",
                    "noise v(outp,outn) vseed lin 201 2.39g 2.49g", f"setplot noise{plot + 1}",
                    f"wrdata {mode}_out.txt onoise_spectrum",
                    "noise v(xdut.tankp,xdut.tankn) vseed lin 201 2.39g 2.49g", f"setplot noise{plot + 3}",
                    f"wrdata {mode}_tank.txt onoise_spectrum",
                    "noise v(xdut.tankp,xdut.tankn) vseed lin 1000 0.2g 10g", f"setplot noise{plot + 5}",
                    f"let {mode}_total = sqrt(mean(onoise_spectrum^2)*(frequency[999]-frequency[0]))",
                    f"echo {mode}_tank_total = $&{mode}_total"]
        plot += 6
    params = {"fin": "4.88g", "emf": 0, "mode": 1, "ten": "5n", "en_idle": vdd, "seed_step": "50p", "seed_sigma": 0}
    try:
        log = simulate.run(simulate.deck("div2 noise", params, "\n".join(control)), folder, "noise")
        figures = []
        for mode in MODES:
            figures += [(f"{mode}_out_noise_nv_rthz", at_offset(folder / f"{mode}_out.txt") * 1e9),
                        (f"{mode}_tank_noise_nv_rthz", at_offset(folder / f"{mode}_tank.txt") * 1e9),
                        (f"{mode}_tank_noise_uv", simulate.echoed(log, f"{mode}_tank_total") * 1e6)]
    except simulate.SimulationError as error:
        print(f"noise failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
