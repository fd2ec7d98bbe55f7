"""Tests of the device stress probes"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stress  # noqa: E402


def test_committed_probes_match_the_schematic():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "stress.py"), "--check"], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0


@pytest.mark.parametrize("name, terminals", [
    ("xcore.xm1", ["xdut.srcp", "xdut.gp", "xdut.tail"]),
    ("xcore.xm3", ["xdut.tankp", "xdut.tankn", "xdut.srcp"]),
    ("xtank.xs0", ["xdut.xtank.s0p", "xdut.xtank.g0", "xdut.xtank.s0n"]),
    ("xbias.xi1p", ["xdut.xbias.enb", "en", "vddip"]),
    ("xbias.xref", ["xdut.xbias.nrd", "xdut.xbias.nref", None]),
])
def test_device_terminals_as_the_bench_names_them(name, terminals):
    found = dict(stress.devices())
    assert found[name] == terminals


def test_probe_lines_of_a_diode_and_a_grounded_source():
    text = stress.probes([("xbias.xref", ["xdut.xbias.nref", "xdut.xbias.nref", None])])
    assert "let stress_difference = abs(v(xdut.xbias.nref))" in text
    assert "echo stress xbias.xref gs" in text and "echo stress xbias.xref ds" in text
    assert "xbias.xref gd" not in text


def test_difference_keeps_its_order():
    assert stress.difference("xdut.gp", "xdut.tail") == "v(xdut.gp) - v(xdut.tail)"
    assert stress.difference(None, "xdut.tail") == "v(xdut.tail)"


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stress, "TOP", tmp_path / "div2.spice")
    with pytest.raises(FileNotFoundError):
        stress.devices()


def test_fixture_without_the_divider_fails(tmp_path, monkeypatch):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("* no divider here\nr1 a 0 1k\n")
    monkeypatch.setattr(stress, "FIXTURE", fixture)
    with pytest.raises(SystemExit, match="no xdut line"):
        stress.devices()
