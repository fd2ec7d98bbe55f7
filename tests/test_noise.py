"""Tests of the div2 noise readings"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import simulate  # noqa: E402


def write_spectrum(path, rows):
    path.write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.8e} {d:.8e}\n" for f, d in rows))
    return path


def test_density_at_the_offset(tmp_path):
    print("density rising 1 nV/rtHz per 10 MHz from 2.39 GHz")
    rows = [(2.39e9 + n * 1e7, (10 + n) * 1e-9) for n in range(11)]
    found = noise.at_offset(write_spectrum(tmp_path / "out.txt", rows))
    assert found == pytest.approx((10 + 5.1) * 1e-9, rel=1e-6)


def test_sweep_that_misses_the_offset_fails(tmp_path):
    rows = [(2.45e9 + n * 1e7, 1e-8) for n in range(11)]
    with pytest.raises(simulate.SimulationError, match="misses"):
        noise.at_offset(write_spectrum(tmp_path / "out.txt", rows))


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n 2.4e9 nan\n" * 12, "garbage\n1 2 3\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(simulate.SimulationError):
        noise.at_offset(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        noise.at_offset(tmp_path / "none.txt")


def test_echoed_takes_the_last_value():
    log = "tank_noise = 1.0e-4\nother = 3\ntank_noise = 9.4e-05\n"
    assert simulate.echoed(log, "tank_noise") == pytest.approx(9.4e-5)


@pytest.mark.parametrize("log", ["seed_sigma = -NAN\n", "seed_sigma = \n", "seed_sigma = -6e-7\n", "other = 1\n"])
def test_echoed_refuses_a_missing_or_bad_value(log):
    with pytest.raises(simulate.SimulationError):
        simulate.echoed(log, "seed_sigma")


def locked_file(path, out_peak, out_frequency=2.44e9):
    """A run with the input at 4.88 GHz and the output's component at out_frequency of the given peak."""
    time = np.arange(0, 25e-9, 5e-12)
    angle = 2 * np.pi * out_frequency * time
    data = np.column_stack([time, 0.4 * np.sin(angle), out_peak * np.sin(angle), 0.6 * np.sin(2 * np.pi * 4.88e9 * time)])
    np.savetxt(path, data, fmt="% .8e", header="time tank out rf", comments=" ")
    return path


@pytest.mark.parametrize("peak", [0.33, 0.12])
def test_locked_peak_is_the_output_component(tmp_path, peak):
    found = noise.locked_peak(locked_file(tmp_path / "locked.txt", peak))
    print(f"peak {found:.4f} V, expected {peak} V")
    assert found == pytest.approx(peak, rel=1e-3)


def test_unlocked_output_has_no_peak(tmp_path):
    with pytest.raises(noise.measure.MeasureError):
        noise.locked_peak(locked_file(tmp_path / "locked.txt", 0.33, out_frequency=1.22e9))


def test_locked_peak_of_a_missing_run_fails(tmp_path):
    with pytest.raises(noise.measure.MeasureError):
        noise.locked_peak(tmp_path / "none.txt")


@pytest.mark.parametrize("pn, expected", [(-111.0206, 0.0), (-110.0, 1.0206), (-113.0, -1.9794)])
def test_excess_is_against_the_input_less_six_decibels(pn, expected):
    assert noise.excess_db(pn, -105.0) == pytest.approx(expected, abs=1e-3)
