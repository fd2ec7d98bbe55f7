"""Tests of the div2 lock-edge search"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lock  # noqa: E402

LOW = lock.Edge("wide_low_ghz", "wide", 4.60, 4.44)
HIGH = lock.Edge("wide_high_ghz", "wide", 5.00, 5.16)


class Divider:
    """Locks between two frequencies and records every simulated point."""

    def __init__(self, low, high):
        self.low, self.high, self.points = low, high, []

    def __call__(self, ghz):
        self.points.append(ghz)
        return self.low <= ghz <= self.high


@pytest.mark.parametrize("edge_ghz", [4.553, 4.437, 4.70, 4.30, 3.93])
def test_low_edge_is_a_locked_point_next_to_it(edge_ghz):
    print(f"low edge at {edge_ghz} GHz")
    divider = Divider(edge_ghz, 5.1)
    found = lock.search(LOW, divider)
    assert found in divider.points
    assert edge_ghz <= found <= edge_ghz + lock.RESOLUTION_GHZ
    assert any(found - lock.RESOLUTION_GHZ - 1e-9 <= ghz < edge_ghz for ghz in divider.points)


@pytest.mark.parametrize("edge_ghz", [5.073, 5.161, 4.93, 5.40, 5.91])
def test_high_edge_is_a_locked_point_next_to_it(edge_ghz):
    print(f"high edge at {edge_ghz} GHz")
    divider = Divider(4.4, edge_ghz)
    found = lock.search(HIGH, divider)
    assert found in divider.points
    assert edge_ghz - lock.RESOLUTION_GHZ <= found <= edge_ghz
    assert any(edge_ghz < ghz <= found + lock.RESOLUTION_GHZ + 1e-9 for ghz in divider.points)


def test_search_from_a_good_bracket_takes_six_runs():
    divider = Divider(4.553, 5.1)
    lock.search(LOW, divider)
    assert len(divider.points) == 6


def test_divider_that_never_locks_fails_at_the_centre():
    divider = Divider(9.0, 9.5)
    with pytest.raises(lock.NoBracket):
        lock.search(LOW, divider)
    assert divider.points == [4.60, 4.44, lock.CENTRE_GHZ]


@pytest.mark.parametrize("edge, low, high", [(LOW, 1.0, 9.0), (LOW, 2.1, 5.1), (HIGH, 4.4, 7.5)])
def test_edge_beyond_the_widening_limit_fails(edge, low, high):
    print(f"{edge.name}: a divider that locks from {low} to {high} GHz")
    divider = Divider(low, high)
    with pytest.raises(lock.NoBracket):
        lock.search(edge, divider)
    assert len(divider.points) == 2 + lock.WIDEN_LIMIT


def test_tank_centre_between_points(tmp_path):
    path = tmp_path / "tank.txt"
    rows = [(2.40e9, 100.0), (2.41e9, 180.0), (2.42e9, 200.0), (2.43e9, 190.0), (2.44e9, 120.0)]
    path.write_text(" frequency ztank\n" + "".join(f" {f:.6e} {z:.6e}\n" for f, z in rows))
    shift = 0.5 * (180 - 190) / (180 - 400 + 190)
    assert lock.tank_centre(path) == pytest.approx(2.42 + shift * 0.01, abs=1e-6)


def test_tank_centre_at_the_sweep_end_fails(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text(" frequency ztank\n" + "".join(f" {2.4e9 + n * 1e7:.6e} {100 + n:.6e}\n" for n in range(5)))
    with pytest.raises(lock.simulate.SimulationError):
        lock.tank_centre(path)


@pytest.mark.parametrize("centres, expected", [
    ([2.50, 2.43, 2.36, 2.30], 100 * (2.36 / 2.30 - 1)),
    ([2.50, 2.48, 2.36, 2.30], 100 * (2.50 / 2.48 - 1)),
])
def test_code_step_is_the_smallest_step(centres, expected):
    print(f"centres {centres} GHz")
    assert lock.code_step_pct(centres) == pytest.approx(expected, rel=1e-9)


def test_code_that_raises_the_centre_gives_a_negative_step():
    print("code 2 sets the centre above code 1")
    assert lock.code_step_pct([2.50, 2.40, 2.45, 2.30]) < 0
