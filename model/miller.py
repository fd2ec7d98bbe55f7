"""div2 Miller divider model"""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

# 0 dBm available from 50 ohm, as peak differential EMF
EMF_0DBM = 0.6325
CENTRE_HZ = 4.88e9
SCAN_HZ = 10e6
RESOLUTION_HZ = 1e6


class ModelError(Exception):
    """A parameter file that is missing or garbled, or a question outside the parameters."""


class PastTheData(ModelError):
    """A lock region that runs past the pump data, so its edge cannot be found."""


@dataclasses.dataclass
class Tank:
    """Admittance across tankp and tankn with en high and no input, and the buffer's gain to outp and outn."""
    frequency: np.ndarray
    admittance: np.ndarray
    buffer_gain: np.ndarray

    def at(self, hz):
        return complex_interp(hz, self.frequency, self.admittance, "tank admittance")

    def slope(self, hz):
        """dY/ds at s = j 2 pi f, which is -j dY/d(omega) along the sweep."""
        step = self.frequency[1] - self.frequency[0]
        derivative = (self.at(hz + step) - self.at(hz - step)) / (2 * step * 2 * math.pi)
        return -1j * derivative

    def gain(self, hz):
        return abs(complex_interp(hz, self.frequency, self.buffer_gain, "buffer gain"))


@dataclasses.dataclass
class Pump:
    """The input's conversion matrix at the tank nodes at one input power, against input frequency.

    With the input at 2w and the tank at v = Re(sum of Vk exp(j k w t)) over the odd harmonics k, the
    current drawn at harmonic k is Ik = sum over m of (c[k, m] Vm + c[k, m*] Vm*), plus the tank's own
    admittance Y(k w) Vk. rows[i, row] holds the coefficients of one harmonic's current at the i-th input
    frequency, ordered V1, V1*, V3, V3* and so on.
    """
    frequency: np.ndarray
    harmonics: tuple
    rows: np.ndarray

    def at(self, hz):
        size = len(self.harmonics)
        flat = self.rows.reshape(len(self.frequency), -1)
        values = [complex_interp(hz, self.frequency, column, "pump") for column in flat.T]
        return np.array(values).reshape(size, 2 * size)


@dataclasses.dataclass
class Mode:
    tank: Tank
    pumps: dict
    bias_start: float


@dataclasses.dataclass
class Parameters:
    corner: str
    modes: dict
    seed_sigma: float
    seed_step: float
    tank_noise: float
    en_time: float
    stop_time: float
    window_cycles: int
    swing: float


def complex_interp(hz, grid, values, what):
    if not grid[0] <= hz <= grid[-1]:
        raise ModelError(f"{hz / 1e9:.4f} GHz lies outside the {what} data ({grid[0] / 1e9:.3f} to {grid[-1] / 1e9:.3f} GHz)")
    return complex(np.interp(hz, grid, values.real) + 1j * np.interp(hz, grid, values.imag))


def emf(dbm):
    return EMF_0DBM * 10 ** (dbm / 20)


# parameter file

def load(path):
    """Parameters from the JSON file that the lock bench writes; anything missing or garbled raises ModelError."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    try:
        modes = {name: read_mode(mode) for name, mode in data["modes"].items()}
        parameters = Parameters(
            corner=str(data["corner"]), modes=modes,
            seed_sigma=positive(data["seed"]["sigma_a"]), seed_step=positive(data["seed"]["step_s"]),
            tank_noise=positive(data["seed"]["tank_noise_v"]),
            en_time=positive(data["window"]["en_s"]), stop_time=positive(data["window"]["stop_s"]),
            window_cycles=int(positive(data["window"]["cycles"])), swing=positive(data["window"]["swing_v"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: {type(error).__name__} {error}") from None
    if not modes:
        raise ModelError(f"{path}: no modes")
    return parameters


def read_mode(data):
    tank = data["tank"]
    frequency = ascending(tank["frequency_hz"])
    tank = Tank(frequency, complex_array(tank["admittance_s"], len(frequency)), complex_array(tank["buffer_gain"], len(frequency)))
    if not np.allclose(np.diff(frequency), frequency[1] - frequency[0]):
        raise ValueError("the tank sweep is not evenly spaced")
    pumps = {}
    for dbm, pump in data["pumps"].items():
        frequency = ascending(pump["input_hz"])
        harmonics = tuple(int(value) for value in pump["harmonics"])
        if not harmonics or harmonics[0] != 1 or any(value % 2 == 0 or value <= 0 for value in harmonics):
            raise ValueError("the harmonics must be odd and start at 1")
        size = len(harmonics)
        rows = [[complex_array(column, len(frequency)) for column in row] for row in pump["rows"]]
        if len(rows) != size or any(len(row) != 2 * size for row in rows):
            raise ValueError(f"expected {size} rows of {2 * size} conversion coefficients")
        pumps[float(dbm)] = Pump(frequency, harmonics, np.transpose(np.array(rows), (2, 0, 1)))
    return Mode(tank, pumps, positive(data["bias_start_s"]))


def ascending(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError("a frequency list is not a rising list of numbers")
    return values


def complex_array(pairs, length):
    values = np.asarray(pairs, dtype=float)
    if values.shape != (length, 2) or not np.all(np.isfinite(values)):
        raise ValueError(f"expected {length} pairs of real and imaginary parts")
    return values[:, 0] + 1j * values[:, 1]


def positive(value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{value} is not a positive number")
    return value


def save(parameters, path):
    def pairs(values):
        return [[float(value.real), float(value.imag)] for value in values]

    modes = {}
    for name, mode in parameters.modes.items():
        pumps = {f"{dbm:g}": {"input_hz": list(map(float, pump.frequency)), "harmonics": list(pump.harmonics),
                              "rows": [[pairs(pump.rows[:, row, column]) for column in range(pump.rows.shape[2])]
                                       for row in range(pump.rows.shape[1])]}
                 for dbm, pump in mode.pumps.items()}
        modes[name] = {"bias_start_s": mode.bias_start, "pumps": pumps,
                       "tank": {"frequency_hz": list(map(float, mode.tank.frequency)), "admittance_s": pairs(mode.tank.admittance),
                                "buffer_gain": pairs(mode.tank.buffer_gain)}}
    data = {"corner": parameters.corner, "modes": modes,
            "seed": {"sigma_a": parameters.seed_sigma, "step_s": parameters.seed_step, "tank_noise_v": parameters.tank_noise},
            "window": {"en_s": parameters.en_time, "stop_s": parameters.stop_time, "cycles": parameters.window_cycles,
                       "swing_v": parameters.swing}}
    Path(path).write_text(json.dumps(data))


# small-signal envelope at the output frequency

def envelope(mode, fin, dbm):
    """Admittances of the envelope equation D da/dt = -(ya a + yb a*) + noise at fout = fin/2.

    The pump converts the tank's voltage at w up to 3w and 5w, where the tank is capacitive, and back.
    Those idlers are folded into ya and yb, because the lock edges lie 30 to 40 % from the tank centre,
    where they move the edges by up to 0.5 GHz.
    """
    if dbm not in mode.pumps:
        raise ModelError(f"no pump data at {dbm:g} dBm")
    fout = fin / 2
    pump = mode.pumps[dbm]
    rows = pump.at(fin)

    # rows at +k w and -k w over (V1, V1*, V3, V3*, ...), with the tank on the diagonal
    size = 2 * len(pump.harmonics)
    matrix = np.zeros((size, size), dtype=complex)
    for index, harmonic in enumerate(pump.harmonics):
        row = rows[index].copy()
        row[2 * index] += mode.tank.at(harmonic * fout)
        matrix[2 * index] = row
        matrix[2 * index + 1] = np.conj(row.reshape(-1, 2)[:, ::-1].reshape(-1))

    # fold the idlers into the rows at w and -w
    folded = matrix[:2, :2]
    if size > 2:
        folded = folded - matrix[:2, 2:] @ np.linalg.solve(matrix[2:, 2:], matrix[2:, :2])
    return folded[0, 0], folded[0, 1], mode.tank.slope(fout)


def drift(ya, yb, slope):
    """Real 2 x 2 matrix of d/dt (x, y) for the envelope a = x + j y."""
    alpha, beta = ya / slope, yb / slope
    return -np.array([[alpha.real + beta.real, beta.imag - alpha.imag],
                      [alpha.imag + beta.imag, alpha.real - beta.real]])


def growth_rate(mode, fin, dbm):
    """Largest real part of the envelope's eigenvalues, in 1/s; positive where the pump beats loss and detuning."""
    return float(np.max(np.linalg.eigvals(drift(*envelope(mode, fin, dbm))).real))


def pump_ratio(mode, fin, dbm):
    """r = |yb| / Re(ya), the pump over the tank's net loss; the divider locks at the tank centre above 1."""
    ya, yb, _ = envelope(mode, fin, dbm)
    return abs(yb) / ya.real


def seed_density(parameters, fout):
    """One-sided density of the seed current at fout, A^2/Hz, for held Gaussian samples."""
    x = math.pi * fout * parameters.seed_step
    return 2 * parameters.seed_sigma ** 2 * parameters.seed_step * (math.sin(x) / x) ** 2


def envelope_power(parameters, mode, fin, dbm, duration):
    """Mean |a|^2 after the pump has run for duration, from the tank's own noise and the seed.

    The covariance P of (x, y) follows dP/dt = A P + P A' + q I, solved in A's eigenbasis. Each
    quadrature of the seed's envelope has the two-sided density q |D|^2 = seed density.
    """
    ya, yb, slope = envelope(mode, fin, dbm)
    matrix = drift(ya, yb, slope)
    q = seed_density(parameters, fin / 2) / abs(slope) ** 2
    start = parameters.tank_noise ** 2 * np.eye(2)

    values, vectors = np.linalg.eig(matrix)
    inverse = np.linalg.inv(vectors)
    sums = values[:, None] + values[None, :]
    # cap the exponent: a run that grows past any swing is simply locked
    grow = np.exp(np.minimum(sums.real * duration, 600) + 1j * sums.imag * duration)
    integral = np.where(np.abs(sums) * duration > 1e-9, (grow - 1) / np.where(sums == 0, 1, sums), duration)
    start_modal = inverse @ start @ inverse.T
    noise_modal = inverse @ (q * np.eye(2)) @ inverse.T
    covariance = vectors @ (start_modal * grow + noise_modal * integral) @ vectors.T
    return float(np.trace(covariance).real)


# the lock test's criterion

def amplitude(parameters, mode, fin, dbm, time):
    """rms envelope of the tank's component at fin/2 at time after the run's start, growing from en plus the bias start."""
    duration = time - parameters.en_time - mode.bias_start
    if duration <= 0:
        return parameters.tank_noise * math.sqrt(2)
    return math.sqrt(envelope_power(parameters, mode, fin, dbm, duration))


def locks(parameters, mode, fin, dbm):
    """The lock test's verdict at the end of the run.

    The output's component at fin/2 must be 50 mVpp through the last 20 output cycles, so its peak must
    reach half of that at the window's start; the tank must also swing 50 mVpp within the window.
    """
    start = parameters.stop_time - parameters.window_cycles * 2 / fin
    output_peak = amplitude(parameters, mode, fin, dbm, start) * mode.tank.gain(fin / 2)
    tank_peak = amplitude(parameters, mode, fin, dbm, parameters.stop_time)
    return output_peak >= parameters.swing / 2 and tank_peak >= parameters.swing / 2


def edges(parameters, mode, dbm, centre=CENTRE_HZ):
    """Lowest and highest locking input frequency around the centre, or None where the centre does not lock."""
    if not locks(parameters, mode, centre, dbm):
        return None
    found = []
    for direction in (-1, 1):
        inside = centre
        while True:
            outside = inside + direction * SCAN_HZ
            try:
                if not locks(parameters, mode, outside, dbm):
                    break
            except ModelError:
                raise PastTheData(f"the lock region runs past the data at {outside / 1e9:.3f} GHz") from None
            inside = outside
        while abs(outside - inside) > RESOLUTION_HZ:
            middle = (inside + outside) / 2
            if locks(parameters, mode, middle, dbm):
                inside = middle
            else:
                outside = middle
        found.append(inside)
    return tuple(found)


def lock_time(parameters, mode, fin, dbm, limit=1e-6):
    """Time from en until the output's component at fin/2 reaches the lock test's 50 mVpp, or None."""
    target = parameters.swing / 2 / mode.tank.gain(fin / 2)
    early, late = parameters.en_time + mode.bias_start, parameters.en_time + limit
    if amplitude(parameters, mode, fin, dbm, late) < target:
        return None
    while late - early > 1e-12:
        middle = (early + late) / 2
        if amplitude(parameters, mode, fin, dbm, middle) >= target:
            late = middle
        else:
            early = middle
    return late - parameters.en_time


# phase noise estimate

def phase_noise(input_dbc, noise_density, output_peak):
    """Output phase noise in dBc/Hz: the input's divided by two, plus the divider's own additive noise.

    noise_density is the output's one-sided noise density in V^2/Hz at the offset, from .noise of the
    running but unpumped divider; half of it is phase noise on a carrier of output_peak volts peak.
    """
    divided = 10 ** ((input_dbc - 20 * math.log10(2)) / 10)
    own = noise_density / output_peak ** 2
    return 10 * math.log10(divided + own)


def main():
    parser = argparse.ArgumentParser(description="Lock edges, pump ratio and lock time of div2 from a parameter file.")
    parser.add_argument("parameters", help="JSON file written by the lock bench")
    parser.add_argument("--dbm", type=float, default=0.0)
    args = parser.parse_args()
    try:
        parameters = load(args.parameters)
        for name, mode in parameters.modes.items():
            found = edges(parameters, mode, args.dbm)
            span = "no lock" if found is None else f"{found[0] / 1e9:.3f} to {found[1] / 1e9:.3f} GHz"
            print(f"{parameters.corner} {name} {args.dbm:g} dBm: {span}, r = {pump_ratio(mode, CENTRE_HZ, args.dbm):.3f}")
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
