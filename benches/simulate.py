"""ngspice runs of the div2 command benches"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "div2.spice"
FIXTURE = ROOT / "benches" / "fixture.sp"

# 0 dBm available from 50 ohm, as peak differential EMF
EMF_0DBM = 0.6325

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                    r"Undefined parameter|Unable to open|no such vector|is not a valid|doAnalyses:", re.M)

# the seed sizing, run ahead of a deck's own control block
SEED = ROOT / "benches" / "seed.sp"


class SimulationError(Exception):
    """An ngspice run that failed, or a bench that cannot start."""


def given(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def top_level(netlist, folder):
    """ip/div2.spice less the includes of the blocks that the netlist defines, with the others made absolute."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    lines = []
    for line in TOP.read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            path = TOP.parent / match[1]
            names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
            if names and names <= defined:
                continue
            line = f".include {path}"
        lines.append(line)
    path = Path(folder) / "div2_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(title, params, control, sizing=False, extra=()):
    """A bench deck on the signoff header and netlist, the top level and the fixture, with extra netlist lines;
    with sizing, the seed's noise run first."""
    folder = Path(given("DIR"))
    top = folder / "div2_top.spice"
    if not top.exists():
        top_level(given("NETLIST"), folder)
    lines = [f"* {title}", f".include {given('HEADER')}", f".include {given('NETLIST')}", f".include {top}", f".include {FIXTURE}"]
    lines += [".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    lines += list(extra)
    if sizing:
        lines += [f".include {SEED}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control.strip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name="run"):
    """Run a deck in its own folder and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if found := ERRORS.search(output):
        line = output[found.start():].splitlines()[0].strip()
        raise SimulationError(f"{folder / name}.sp: ngspice said '{line[:160]}'")
    if done.returncode != 0:
        raise SimulationError(f"{folder / name}.sp: ngspice exited with {done.returncode}")
    return output


def read_columns(path, columns, rows, what):
    """The data of a wrdata file with exactly the given number of columns, at least rows long and all finite."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < rows or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: not {what}")
    return data


def echoed(log, name):
    """The number that a deck echoed as 'name = number'."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise SimulationError(f"the run printed no {name}") from None
    if not value == value or value <= 0:
        raise SimulationError(f"the run gave {name} = {value}")
    return value
