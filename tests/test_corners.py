"""Tests of the corner and mismatch summary"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import corners  # noqa: E402

LOG = """divide ss_hot: tank_noise_uv=93.963, drift_deg=0.0325..0.050637, settle_ns=6.4209..10.929, wide_mw=5.6205
row function, met on the schematic: 0.0506372 deg (at most 10) at ss_hot; 4 values from 0.0325 to 0.050637
Not a sign-off.
"""


def test_figures_and_rows_of_a_run(tmp_path):
    path = tmp_path / "divide.ss_hot.log"
    path.write_text(LOG)
    bench, corner, figures, rows = corners.read(path)
    assert (bench, corner) == ("divide", "ss_hot")
    assert figures[("settle_ns", "nominal")] == "6.4209..10.929"
    assert rows == [("function", "met on the schematic: 0.0506372 deg (at most 10) at ss_hot; 4 values from 0.0325 to 0.050637")]
    text, failed = corners.table([path])
    assert failed == 0
    assert "| divide | ss_hot | drift_deg 0.0325..0.050637, settle_ns 6.4209..10.929, wide_mw 5.6205 |" in text


def test_mismatch_figures_are_labelled(tmp_path):
    path = tmp_path / "band.tt.log"
    path.write_text("band tt: vpp_mv=500..600\nband tt mismatch: vpp_mv=480..610(sigma 20)\n")
    text, _ = corners.table([path])
    assert "vpp_mv 500..600, vpp_mv (mismatch) 480..610(sigma 20)" in text


@pytest.mark.parametrize("text", ["", "Traceback (most recent call last):\nngspice error\n", "divide tt: drift_deg\n"])
def test_run_without_figures_is_listed_as_failed(tmp_path, text):
    path = tmp_path / "divide.tt.log"
    path.write_text(text)
    table, failed = corners.table([path])
    assert failed == 1
    assert "failed:" in table
    assert corners.main([str(path)]) == 1
