"""Tests of the div2 Miller divider model"""

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import miller  # noqa: E402

CENTRE = 2.44e9
CONDUCTANCE = 1e-3
Q = 8.0


def ideal_tank(q=Q, conductance=CONDUCTANCE, centre=CENTRE):
    """Parallel RLC across the tank nodes, with a buffer gain of one."""
    omega0 = 2 * math.pi * centre
    capacitance = q * conductance / omega0
    inductance = 1 / (omega0 ** 2 * capacitance)
    frequency = np.linspace(0.5e9, 20e9, 3901)
    omega = 2 * math.pi * frequency
    admittance = conductance + 1j * (omega * capacitance - 1 / (omega * inductance))
    return miller.Tank(frequency, admittance, np.ones_like(frequency, dtype=complex)), capacitance


def pump(rows, harmonics=(1,)):
    """A pump whose conversion coefficients are the same at every input frequency."""
    frequency = np.array([1e9, 10e9])
    return miller.Pump(frequency, harmonics, np.array([rows, rows], dtype=complex))


def parameters(ratio, q=Q, stop=60e-9, sigma=300e-9):
    """An ideal tank pumped by b = ratio x G at 0 dBm, with the lock bench's window."""
    tank, _ = ideal_tank(q)
    mode = miller.Mode(tank, {0.0: pump([[0, ratio * CONDUCTANCE]])}, 5e-9)
    return miller.Parameters("tt", {"lp": mode}, sigma, 50e-12, 100e-6, 5e-9, stop, 20, 0.05)


def threshold(ratio, q=Q):
    """Input frequencies where the pump just cancels loss and detuning: Q (x - 1/x) = -+sqrt(r^2 - 1)."""
    s = math.sqrt(ratio ** 2 - 1)
    return [2 * CENTRE * (sign * s + math.sqrt(s ** 2 + 4 * q ** 2)) / (2 * q) for sign in (-1, 1)]


@pytest.mark.parametrize("ratio, q", [(2.0, 8.0), (3.3, 8.0), (1.5, 12.0)])
def test_growth_changes_sign_at_the_threshold(ratio, q):
    low, high = threshold(ratio, q)
    print(f"r = {ratio}, Q = {q}: threshold at {low / 1e9:.4f} and {high / 1e9:.4f} GHz")
    mode = parameters(ratio, q).modes["lp"]
    for edge, outward in ((low, -1), (high, 1)):
        assert miller.growth_rate(mode, edge - outward * 2e6, 0.0) > 0
        assert miller.growth_rate(mode, edge + outward * 2e6, 0.0) < 0
        assert abs(miller.growth_rate(mode, edge, 0.0)) < 2e6


def test_half_width_follows_the_pump_ratio():
    low, high = threshold(2.0)
    narrow = 2 * CENTRE * math.sqrt(3) / (2 * Q)
    print(f"r = 2: half-width {(high - low) / 2e6:.1f} MHz against the narrow-band {narrow / 1e6:.1f} MHz")
    assert (high - low) / 2 == pytest.approx(narrow, rel=0.01)


def test_growth_at_the_centre_is_pump_less_loss_over_capacitance():
    tank, capacitance = ideal_tank()
    mode = parameters(3.0).modes["lp"]
    expected = (3.0 - 1) * CONDUCTANCE / (2 * capacitance)
    print(f"expected {expected:.4g} /s")
    assert miller.growth_rate(mode, 2 * CENTRE, 0.0) == pytest.approx(expected, rel=1e-3)
    assert miller.pump_ratio(mode, 2 * CENTRE, 0.0) == pytest.approx(3.0, rel=1e-6)


def test_edges_approach_the_threshold_in_a_long_run():
    low, high = threshold(2.0)
    found = miller.edges(parameters(2.0, stop=10e-6), parameters(2.0).modes["lp"], 0.0)
    print(f"edges {found[0] / 1e9:.4f} and {found[1] / 1e9:.4f} GHz, threshold {low / 1e9:.4f} and {high / 1e9:.4f}")
    assert low <= found[0] <= low + 3e6
    assert high - 3e6 <= found[1] <= high


def test_edges_of_the_bench_window_lie_inside_the_threshold_and_in_order():
    low, high = threshold(2.0)
    state = parameters(2.0)
    found = miller.edges(state, state.modes["lp"], 0.0)
    print(f"edges {found[0] / 1e9:.4f} and {found[1] / 1e9:.4f} GHz")
    assert low < found[0] < 2 * CENTRE < found[1] < high
    assert miller.locks(state, state.modes["lp"], found[0], 0.0)
    assert not miller.locks(state, state.modes["lp"], found[0] - 2e6, 0.0)
    assert miller.locks(state, state.modes["lp"], found[1], 0.0)
    assert not miller.locks(state, state.modes["lp"], found[1] + 2e6, 0.0)


def test_no_pump_gives_no_lock():
    state = parameters(0.0)
    mode = state.modes["lp"]
    assert miller.edges(state, mode, 0.0) is None
    assert miller.growth_rate(mode, 2 * CENTRE, 0.0) < 0
    assert miller.pump_ratio(mode, 2 * CENTRE, 0.0) == 0
    assert miller.lock_time(state, mode, 2 * CENTRE, 0.0) is None


def test_pump_below_loss_gives_no_lock():
    state = parameters(0.9)
    assert miller.edges(state, state.modes["lp"], 0.0) is None


def test_idler_folds_into_the_first_harmonic():
    tank, _ = ideal_tank()
    up, down, own = 2e-3 + 1e-3j, 1.5e-3 - 0.5e-3j, 0.4e-3 + 0.2e-3j
    rows = [[0, 0, down, 0], [up, 0, own, 0]]
    mode = miller.Mode(tank, {0.0: pump(rows, (1, 3))}, 5e-9)
    fin = 2 * 2.3e9
    ya, yb, _ = miller.envelope(mode, fin, 0.0)
    expected = tank.at(2.3e9) - down * up / (tank.at(6.9e9) + own)
    print(f"ya {ya:.4g}, expected {expected:.4g}")
    assert ya == pytest.approx(expected, rel=1e-9)
    assert yb == 0


def test_seed_density_of_held_samples():
    state = parameters(2.0)
    x = math.pi * 2.44e9 * 50e-12
    expected = 2 * (300e-9) ** 2 * 50e-12 * (math.sin(x) / x) ** 2
    assert miller.seed_density(state, 2.44e9) == pytest.approx(expected, rel=1e-12)


def test_unpumped_tank_settles_to_its_noise():
    tank, capacitance = ideal_tank()
    state = parameters(0.0)
    mode = state.modes["lp"]
    density = miller.seed_density(state, CENTRE)
    expected = density / (2 * CONDUCTANCE * capacitance)
    print(f"mean |a|^2 {expected:.4g} V^2 after a long run")
    assert miller.envelope_power(state, mode, 2 * CENTRE, 0.0, 1e-6) == pytest.approx(expected, rel=0.02)
    assert miller.envelope_power(state, mode, 2 * CENTRE, 0.0, 0.0) == pytest.approx(2 * state.tank_noise ** 2, rel=1e-9)


def test_lock_time_from_the_growth_rate():
    tank, capacitance = ideal_tank()
    state = dataclasses.replace(parameters(3.0), seed_sigma=1e-15)
    mode = state.modes["lp"]
    rate = 2 * CONDUCTANCE / (2 * capacitance)
    expected = mode.bias_start + math.log(0.025 / state.tank_noise) / rate
    print(f"expected {expected * 1e9:.3f} ns")
    assert miller.lock_time(state, mode, 2 * CENTRE, 0.0) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("input_dbc, own, expected", [(-100.0, 0.0, -106.0206), (-110.0, 10 ** (-11.60206) * 0.25, -113.0103)])
def test_phase_noise_adds_the_divided_input_and_the_own_noise(input_dbc, own, expected):
    assert miller.phase_noise(input_dbc, own, 0.5) == pytest.approx(expected, abs=1e-3)


def test_parameter_file_round_trip(tmp_path):
    state = parameters(2.0)
    miller.save(state, tmp_path / "model.json")
    back = miller.load(tmp_path / "model.json")
    fin = 4.7e9
    assert miller.growth_rate(back.modes["lp"], fin, 0.0) == pytest.approx(miller.growth_rate(state.modes["lp"], fin, 0.0), rel=1e-9)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(miller.ModelError):
        miller.load(tmp_path / "none.json")


@pytest.mark.parametrize("garble", ["truncate", "no_seed", "nan", "short_row", "falling", "even_harmonic", "no_modes"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    miller.save(parameters(2.0), tmp_path / "model.json")
    text = (tmp_path / "model.json").read_text()
    data = json.loads(text)
    pump_data = data["modes"]["lp"]["pumps"]["0"]
    if garble == "truncate":
        text = text[: len(text) // 2]
    else:
        if garble == "no_seed":
            del data["seed"]["sigma_a"]
        elif garble == "nan":
            data["modes"]["lp"]["tank"]["admittance_s"][10][0] = float("nan")
        elif garble == "short_row":
            pump_data["rows"][0].pop()
        elif garble == "falling":
            pump_data["input_hz"] = pump_data["input_hz"][::-1]
        elif garble == "even_harmonic":
            pump_data["harmonics"] = [2]
        elif garble == "no_modes":
            data["modes"] = {}
        text = json.dumps(data)
    (tmp_path / "model.json").write_text(text)
    print(f"garbled by {garble}")
    with pytest.raises(miller.ModelError):
        miller.load(tmp_path / "model.json")


def test_question_outside_the_pump_data_fails():
    state = parameters(2.0)
    with pytest.raises(miller.ModelError):
        miller.growth_rate(state.modes["lp"], 12e9, 0.0)
    with pytest.raises(miller.ModelError):
        miller.growth_rate(state.modes["lp"], 4.88e9, -10.0)
