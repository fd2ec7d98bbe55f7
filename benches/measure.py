"""div2 waveform measurements"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

DRIFT_CYCLES = 20
LOCK_DRIFT_DEG = 10.0
LOCK_SWING_V = 0.050
SETTLE_DEG = 5.0
NODE_SETTLE_V = 0.020
KICK_WINDOW_S = 2e-9
RESIDUAL_DELAY_S = 100e-9

DIVIDE_RUNS = {"wide": "divide_wide.txt", "lp": "divide_lp.txt"}
LOW_START_RUNS = {"wide": "divide_wide_low.txt", "lp": "divide_lp_low.txt"}
BAND_GHZ = (4.800, 4.880, 4.967)


class MeasureError(Exception):
    """A waveform file that is missing, garbled or too short to measure."""


@dataclasses.dataclass
class Lock:
    times: np.ndarray
    phases: np.ndarray
    drift_deg: float
    tank_vpp: float
    out_vpp: float
    period: float

    @property
    def locked(self):
        return self.drift_deg < LOCK_DRIFT_DEG and self.tank_vpp > LOCK_SWING_V

    @property
    def final_deg(self):
        return float(np.mean(self.phases[-(DRIFT_CYCLES + 1):]))


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as stream:
        header = stream.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: the first line is not a header that starts with time")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")
    if len(data) < 100:
        raise MeasureError(f"{path}: only {len(data)} time points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if missing := [name for name in ("time", *names) if name not in header]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    # drop repeated time points, keep the rest in order
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {name: data[keep, header.index(name)] for name in ("time", *names)}


def rising_crossings(time, signal, level=0.0):
    """Interpolated times at which the signal rises through the level."""
    shifted = signal - level
    index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    step = shifted[index + 1] - shifted[index]
    return time[index] - shifted[index] * (time[index + 1] - time[index]) / step


def _window(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                           f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, signal)


def window_ptp(time, signal, start, stop):
    return float(np.ptp(_window(time, signal, start, stop)[1]))


def window_mean(time, signal, start, stop):
    """Time-weighted mean, since ngspice's steps are uneven."""
    times, values = _window(time, signal, start, stop)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def input_period(time, rf):
    edges = rising_crossings(time, rf)
    if len(edges) < 3:
        raise MeasureError("the input has fewer than three cycles")
    return float(np.mean(np.diff(edges)))


def output_phase(time, out, rf):
    """Phase in degrees of each rising output crossing against half the input, unwrapped."""
    inputs = rising_crossings(time, rf)
    if len(inputs) < 3:
        raise MeasureError("the input has fewer than three cycles")
    outputs = rising_crossings(time, out)
    outputs = outputs[(outputs >= inputs[0]) & (outputs < inputs[-1])]
    if len(outputs) == 0:
        return outputs, outputs

    # count input cycles from time zero at each output crossing
    # Half the input has two phases 180 degrees apart, so the count starts where the source starts.
    index = np.searchsorted(inputs, outputs, side="right") - 1
    first = round((inputs[0] - time[0]) / np.mean(np.diff(inputs)))
    cycles = first + index + (outputs - inputs[index]) / (inputs[index + 1] - inputs[index])
    phases = np.unwrap(360.0 * np.arange(len(outputs)) - 180.0 * cycles, period=360.0)
    return outputs, phases - 360.0 * math.floor(phases[-1] / 360.0)


def assess(wave, tank="tank"):
    """Phase, drift and swing of a run with input, judged at its end."""
    time = wave["time"]
    period = 2 * input_period(time, wave["rf"])
    times, phases = output_phase(time, wave["out"], wave["rf"])
    end = time[-1]

    # measure drift over the last 20 output cycles, if the output still runs at the end
    last = DRIFT_CYCLES + 1
    if len(times) >= last and times[-1] >= end - 2 * period and times[-last] >= end - 2 * last * period:
        drift = float(np.ptp(phases[-last:]))
    else:
        drift = math.nan
    start = end - DRIFT_CYCLES * period
    return Lock(times, phases, drift, window_ptp(time, wave[tank], start, end), window_ptp(time, wave["out"], start, end), period)


def settle_time(lock, enable):
    """Time after enable at which the output phase comes and stays within 5 degrees of its final value."""
    if not lock.locked:
        return math.nan
    after = lock.times >= enable
    times, phases = lock.times[after], lock.phases[after]
    error = (phases - lock.final_deg + 180.0) % 360.0 - 180.0
    outside = np.flatnonzero(np.abs(error) > SETTLE_DEG)
    if len(outside) == 0:
        return float(times[0] - enable)
    if outside[-1] == len(times) - 1:
        return math.nan
    return float(times[outside[-1] + 1] - enable)


def node_settle(time, signal, enable, period):
    """Time after enable at which a node, averaged over one output period, comes and stays within 20 mV of its end value."""
    count = 50
    grid = np.arange(enable, time[-1], period / count)
    if len(grid) < 4 * count:
        raise MeasureError("the run ends too soon after enable to judge a node")
    smooth = np.convolve(np.interp(grid, time, signal), np.ones(count) / count, mode="valid")
    centres = grid[count // 2: count // 2 + len(smooth)]
    outside = np.flatnonzero(np.abs(smooth - smooth[-1]) > NODE_SETTLE_V)
    if len(outside) == 0:
        return 0.0

    # call a node still moving in the last 20 output cycles unsettled
    if centres[outside[-1]] > centres[-1] - DRIFT_CYCLES * period:
        return math.nan
    return float(centres[outside[-1] + 1] - enable)


def enable_time(wave):
    supply = float(np.median(wave["supply"]))
    edges = rising_crossings(wave["time"], wave["enable"], supply / 2)
    if len(edges) == 0:
        raise MeasureError("en never rises")
    return float(edges[0])


def power_mw(wave, lock):
    """Supply power of the IP, vdd times the current of its vdd and ibias pins, over the last 20 output cycles."""
    time = wave["time"]
    power = wave["supply"] * (wave["idd"] + wave["iib"])
    return 1e3 * window_mean(time, power, time[-1] - DRIFT_CYCLES * lock.period, time[-1])


def _show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _say(text):
    print(text, file=sys.stderr, flush=True)


def divide(folder):
    figures, powers = [], {}
    for mode, file in DIVIDE_RUNS.items():
        wave = read_waveforms(folder / file, ["tank", "out", "rf", "enable", "supply", "idd", "iib", "vg", "gp", "gn"])
        lock = assess(wave)
        enable = enable_time(wave)
        state = "locked" if lock.locked else "not locked"
        _say(f"divide {mode}: {state}, drift {lock.drift_deg:.3g} deg, tank {lock.tank_vpp * 1e3:.4g} mVpp")

        # judge drift only with a grown tank, as the lock criterion says
        time = wave["time"]
        gates = [node_settle(time, wave[gate], enable, lock.period) for gate in ("gp", "gn")]
        figures += [("drift_deg", lock.drift_deg if lock.tank_vpp > LOCK_SWING_V else math.nan),
                    ("settle_ns", settle_time(lock, enable) * 1e9),
                    ("tank_vpp_mv", lock.tank_vpp * 1e3),
                    ("vg_settle_ns", node_settle(time, wave["vg"], enable, lock.period) * 1e9),
                    ("gate_settle_ns", max(gates) * 1e9)]
        powers[mode] = power_mw(wave, lock)

    # judge the low-start runs on phase alone
    for mode, file in LOW_START_RUNS.items():
        wave = read_waveforms(folder / file, ["tank", "out", "rf", "enable", "supply"])
        lock = assess(wave)
        state = "locked" if lock.locked else "not locked"
        _say(f"divide {mode} from a low start: {state}, drift {lock.drift_deg:.3g} deg, tank {lock.tank_vpp * 1e3:.4g} mVpp")
        figures += [("drift_deg", lock.drift_deg if lock.tank_vpp > LOCK_SWING_V else math.nan),
                    ("settle_ns", settle_time(lock, enable_time(wave)) * 1e9)]

    # print only once every run is measured
    for name, value in figures + [("wide_mw", powers["wide"]), ("lp_mw", powers["lp"])]:
        _show(name, value)


def band(folder):
    figures, peak = [], -math.inf
    for mode in ("wide", "lp"):
        for ghz in BAND_GHZ:
            file = folder / f"band_{mode}_{round(ghz * 1000)}.txt"
            wave = read_waveforms(file, ["tank", "out", "rf", "tankp", "tankn"])
            lock = assess(wave)
            measured = 2 / lock.period / 1e9
            if abs(measured / ghz - 1) > 1e-3:
                raise MeasureError(f"{file}: the input runs at {measured:.4f} GHz, not {ghz} GHz")
            state = "locked" if lock.locked else "not locked"
            _say(f"band {mode} {ghz:.3f} GHz: {state}, drift {lock.drift_deg:.3g} deg, output {lock.out_vpp * 1e3:.4g} mVpp")

            # leave out the swing of an output that is not divided
            figures.append(("vpp_mv", lock.out_vpp * 1e3 if lock.locked else math.nan))
            peak = max(peak, float(np.max(wave["tankp"])), float(np.max(wave["tankn"])))
    for name, value in figures + [("tank_peak_v", peak)]:
        _show(name, value)


def kick(folder):
    wave = read_waveforms(folder / "kick.txt", ["tank", "kick"])
    time, tank = wave["time"], wave["tank"]
    height = float(np.max(wave["kick"]))
    if height <= 0:
        raise MeasureError("the kick source never fires")
    start = float(rising_crossings(time, wave["kick"], height / 2)[0])
    later = start + RESIDUAL_DELAY_S
    swings = [window_ptp(time, tank, start, start + KICK_WINDOW_S), window_ptp(time, tank, later, later + KICK_WINDOW_S)]
    _show("kick_mvpp", swings[0] * 1e3)
    _show("residual_mvpp", swings[1] * 1e3)


def sleep(folder):
    wave = read_waveforms(folder / "sleep.txt", ["idd", "iib"])
    time = wave["time"]
    current = window_mean(time, wave["idd"] + wave["iib"], time[-1] / 2, time[-1])

    # reject a negative current, since the IP cannot feed its supply
    if current < 0:
        raise MeasureError(f"the IP's current is negative ({current * 1e6:.4g} uA): a source is reversed")
    _show("idd_ua", current * 1e6)


BENCHES = {"divide": divide, "band": band, "kick": kick, "sleep": sleep}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the waveforms of one div2 bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        BENCHES[args.bench](Path(args.folder))
    except MeasureError as error:
        _say(f"measure {args.bench}: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
