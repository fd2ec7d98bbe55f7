"""div2 lock edges"""

import argparse
import concurrent.futures
import dataclasses
import os
import sys
import threading
from pathlib import Path

import numpy as np

import measure
import simulate

RESOLUTION_GHZ = 0.010
WIDEN_LIMIT = 3
CENTRE_GHZ = 4.88
EN_NS = 5

# A point locks when its output divides by the end of a run 55 ns after en, which holds the
# specification's lock within 50 ns of en and leaves the 20 output cycles that judge it.
STOP_NS = 60


@dataclasses.dataclass(frozen=True)
class Edge:
    name: str
    mode: str
    spec_ghz: float
    locked_ghz: float
    unlocked_ghz: float


# fixed brackets, until the model predicts the edges
# They hold the schematic's edges at slow and fast (2.67 to 3.11, 6.61 to 6.71, 3.59 to 3.96 and
# 6.00 to 6.09 GHz) with some room; a search widens its bracket where an edge lies outside.
EDGES = [
    Edge("wide_low_ghz", "wide", 4.60, 3.25, 2.55),
    Edge("wide_high_ghz", "wide", 5.00, 6.45, 6.90),
    Edge("lp_low_ghz", "lp", 4.78, 4.10, 3.45),
    Edge("lp_high_ghz", "lp", 4.98, 5.85, 6.30),
]

MODES = {"wide": 1, "lp": 0}
CODES = (0, 1, 2, 3)
SWEEP = "ac lin 2001 1.0g 4.0g"

_print_lock = threading.Lock()


class NoBracket(Exception):
    """A search that found no locked and unlocked pair within its widening limit."""


def say(text):
    with _print_lock:
        print(text, file=sys.stderr, flush=True)


def search(edge, locks, resolution=RESOLUTION_GHZ, widen_limit=WIDEN_LIMIT):
    """The locked frequency at the edge of the lock region around the band centre, from simulated points only.

    locks(ghz) simulates one point and tells whether it locked. The specification's edge runs first. Where it
    does not lock, the edge lies between it and the band centre, so that a hole at the band's edge cannot
    hide behind a lock region further out. The edge returned is the innermost change from locked to unlocked
    among every point simulated, within the resolution.
    """
    points = {}
    outward = 1.0 if edge.unlocked_ghz > edge.locked_ghz else -1.0

    def probe(ghz):
        ghz = round(ghz, 3)
        if ghz not in points:
            points[ghz] = bool(locks(ghz))
        return points[ghz]

    # the specification's edge, else the centre
    if not probe(edge.spec_ghz):
        if not probe(CENTRE_GHZ):
            raise NoBracket(f"{edge.name}: neither {edge.spec_ghz} GHz nor the centre ({CENTRE_GHZ} GHz) locks")
    else:
        widen(edge, probe, outward, widen_limit)

    # bisect the innermost change from locked to unlocked
    while True:
        side = [ghz for ghz in points if (ghz - CENTRE_GHZ) * outward >= 0]
        unlocked = [ghz for ghz in side if not points[ghz]]
        if not unlocked:
            raise NoBracket(f"{edge.name}: every point simulated locks, out to {max(side, key=lambda g: abs(g - CENTRE_GHZ))} GHz")
        boundary = min(unlocked, key=lambda ghz: abs(ghz - CENTRE_GHZ))
        locked = [ghz for ghz in side if points[ghz] and abs(ghz - CENTRE_GHZ) < abs(boundary - CENTRE_GHZ)]
        if not locked:
            raise NoBracket(f"{edge.name}: no locked point inside the unlocked one at {boundary} GHz")
        inside = max(locked, key=lambda ghz: abs(ghz - CENTRE_GHZ))
        if abs(boundary - inside) <= resolution + 1e-9:
            return inside
        probe((inside + boundary) / 2)


def widen(edge, probe, outward, widen_limit):
    """Widen the bracket, twice as far each time, until one point locks and the other does not."""
    inside, outside = edge.locked_ghz, edge.unlocked_ghz
    step = abs(outside - inside)
    inside_locks, outside_locks = probe(inside), probe(outside)

    # An unlocked point moves inward no further than the band centre, where the divide bench runs.
    for _ in range(widen_limit):
        if inside_locks and not outside_locks:
            return
        step *= 2
        if not inside_locks:
            if inside == CENTRE_GHZ:
                break
            outside, outside_locks = inside, False
            inside = round(max(inside - step, CENTRE_GHZ) if outward > 0 else min(inside + step, CENTRE_GHZ), 3)
            inside_locks = probe(inside)
        else:
            inside, inside_locks = outside, True
            outside = round(outside + outward * step, 3)
            outside_locks = probe(outside)
    if not (inside_locks and not outside_locks):
        raise NoBracket(f"{edge.name}: no locked and unlocked pair after {widen_limit} widenings "
                        f"(last {inside} GHz {'locked' if inside_locks else 'unlocked'}, {outside} GHz {'locked' if outside_locks else 'unlocked'})")


def point(edge, ghz, sigma, folder):
    """One fresh run from en at ghz; True when it locks."""
    params = {"fin": f"{ghz:.3f}g", "emf": simulate.EMF_0DBM, "mode": MODES[edge.mode], "ten": f"{EN_NS}n", "en_idle": 0,
              "seed_step": "50p", "seed_sigma": f"{sigma:.6g}"}
    control = f"""save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(sp) v(sn)
tran 10p {STOP_NS}n 0 10p
let tank = v(xdut.tankp) - v(xdut.tankn)
let out = v(outp) - v(outn)
let rf = v(sp) - v(sn)
wrdata lock.txt tank out rf"""
    where = folder / edge.name / f"{round(ghz * 1000)}"
    simulate.run(simulate.deck(f"div2 lock {edge.name} {ghz:.3f} GHz", params, control), where)
    lock = measure.assess(measure.read_waveforms(where / "lock.txt", ["tank", "out", "rf"]))
    state = "locked" if lock.locked else "not locked"
    say(f"lock {edge.name} {ghz:.3f} GHz: {state}, drift {lock.drift_deg:.3g} deg, tank {lock.tank_vpp * 1e3:.4g} mVpp")
    return lock.locked


def setup(folder):
    """The seed's sigma, the tank centre in each mode, and the centre at each tank code in wide mode.

    Centres come from the tank's impedance with en high and no input.
    """
    params = {"fin": "4.88g", "emf": 0, "mode": 1, "ten": f"{EN_NS}n", "en_idle": 0, "seed_step": "50p", "seed_sigma": 0}

    # tank impedance from the seed's 1 A of AC, en high, each mode and then every code in wide mode
    control = [f"alterparam en_idle = {simulate.given('VDD')}"]
    control += [tank_sweep(f"tank_{mode}.txt", mode=level) for mode, level in MODES.items()]
    control += [tank_sweep(f"tank_code{code}.txt", mode=MODES["wide"], code1=code >> 1, code0=code & 1) for code in CODES]
    control = "\n".join(control)
    log = simulate.run(simulate.deck("div2 lock set-up", params, control, sizing=True), folder, "setup")
    sigma = simulate.echoed(log, "seed_sigma_na") * 1e-9
    say(f"lock: seed sigma {sigma * 1e9:.4g} nA for {simulate.echoed(log, 'tank_noise_uv'):.4g} uV rms on the tank")
    centres = {mode: tank_centre(folder / f"tank_{mode}.txt") for mode in MODES}
    codes = [tank_centre(folder / f"tank_code{code}.txt") for code in CODES]
    return sigma, centres, codes


def tank_sweep(file, **values):
    """Control lines of one AC sweep of the tank impedance with the given parameters."""
    lines = [f"alterparam {name} = {value}" for name, value in values.items()]
    lines += ["reset", SWEEP, "let ztank = mag(v(xdut.tankp) - v(xdut.tankn))", f"wrdata {file} ztank"]
    return "\n".join(lines)


def code_step_pct(centres):
    """The smallest move of the tank centre between neighbouring codes, in percent; codes must lower the centre."""
    steps = [100 * (higher / lower - 1) for higher, lower in zip(centres, centres[1:])]
    return min(steps)


def tank_centre(path):
    """Frequency of the impedance peak, from a parabola through the three highest points."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise simulate.SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 5 or not np.all(np.isfinite(data)):
        raise simulate.SimulationError(f"{path}: not a tank impedance sweep")
    frequency, impedance = data[:, 0], data[:, 1]
    top = int(np.argmax(impedance))
    if top in (0, len(impedance) - 1):
        raise simulate.SimulationError(f"{path}: the impedance peaks at the end of the sweep")
    left, middle, right = impedance[top - 1: top + 2]
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    return (frequency[top] + shift * (frequency[top + 1] - frequency[top])) / 1e9


def main():
    parser = argparse.ArgumentParser(description="Find the four lock edges of div2 at the signoff corner.")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOCK_JOBS", min(len(EDGES), os.cpu_count() or 1))),
                        help="parallel ngspice runs (default: LOCK_JOBS, or one for each edge)")
    args = parser.parse_args()
    folder = Path(simulate.given("DIR"))
    say(f"lock: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {args.jobs} parallel runs")
    try:
        sigma, centres, codes = setup(folder)
        for mode, ghz in centres.items():
            say(f"lock: tank centre {ghz:.4f} GHz in {mode} mode")
        for code, ghz in zip(CODES, codes):
            say(f"lock: tank centre {ghz:.4f} GHz at code {code}, wide mode")
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            found = {edge.name: pool.submit(search, edge, lambda ghz, edge=edge: point(edge, ghz, sigma, folder)) for edge in EDGES}
            edges = {name: future.result() for name, future in found.items()}
    except (simulate.SimulationError, measure.MeasureError, NoBracket) as error:
        say(f"lock failed: {error}")
        return 1

    # print only once every edge is found
    for name, ghz in edges.items():
        print(f"{name} = {ghz:.3f}")
    for mode in MODES:
        print(f"tank_centre_ghz = {centres[mode]:.4f}")
    print(f"code_step_pct = {code_step_pct(codes):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
