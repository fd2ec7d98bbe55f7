"""div2 datasheet"""

import argparse
import csv
import dataclasses
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

import measure
import plot_divide

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = "signoff run signoff/div2.toml"
SWEEP_RUN = 'LOCK_MODEL_DBM="-30 -25 -20 -15", then "-10 -5 5", signoff sim signoff/div2.toml lock'
SWEEP_DBM = (-30.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0, 5.0)
MODES = {"wide": "wide mode", "lp": "low-power mode"}
EDGES = {"wide": ("wide_low_ghz", "wide_high_ghz"), "lp": ("lp_low_ghz", "lp_high_ghz")}
MODEL_FIGURES = {"lock.model_error_mhz": "model against the {view}",
                 "model_tank.code_step_pct": "model, from admittance sweeps of the {view}",
                 "noise.pn_excess_db": "model, an estimate from .noise of the {view}"}
NOISE_SWEEP_DBC = (-135, -130, -125, -120, -115, -110, -105, -100)
COLOURS = ("tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ASSIGNMENT = re.compile(r"^(\w+) = (\S+)\s*$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic", re.MULTILINE)
PNG_BYTES = 100_000

# The model's 0 dBm edges come from both runs; they must agree to this, or one run is stale.
SAME_EDGE_GHZ = 0.005

CHANG = "A 56.5–72.2 GHz Transformer-Injection Miller Frequency Divider in 0.13 μm CMOS"
HSU = "An Injection-Locked LC Frequency Divider to Achieve Wide Locking Range and Low Power Consumption"


@dataclasses.dataclass(frozen=True)
class Reference:
    title: str
    authors: str
    section: str
    setting: str
    low_ghz: float
    high_ghz: float
    power_mw: float
    least_input: str


# measured at 0 dBm input, as the papers give them
# The papers plot input sensitivity (Chang, Fig. 5; Hsu and Fu, Fig. 3) but quote no power that holds the whole
# range, so least_input is what the text quotes: one point of each of Chang's curves, from Section III.
REFERENCES = (
    Reference(CHANG, "Chang, Tan and Hsu", "Section III and Table I", "wide-lock bias", 56.5, 72.2, 4.65,
              "-35 at 64 GHz only"),
    Reference(CHANG, "Chang, Tan and Hsu", "Section III and Table I", "low-power bias", 59.5, 71.0, 2.05,
              "about -12 at 0.81 mW"),
    Reference(HSU, "Hsu and Fu", "Sections 2 and 3 and Table I", "one bias", 12.0, 18.0, 4.4, "not quoted"),
)


class DatasheetError(Exception):
    """An input that is missing or garbled, or a figure that it lacks."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def bounds(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}"
        return f"at most {self.high:g} {self.unit}"

    @property
    def limit(self):
        return f"{self.bounds} (stretch)" if self.stretch else self.bounds


@dataclasses.dataclass(frozen=True)
class Value:
    corner: str
    where: str
    value: float


def say(text):
    print(f"datasheet: {text}", flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text(errors="replace")


def read_assignments(path):
    """Every 'name = value' line of a log, as lists of numbers by name, in the order printed."""
    values = {}
    for line in read_text(path).splitlines():
        if found := ASSIGNMENT.match(line):
            try:
                number = float(found[2])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable figure '{line.strip()}'") from None
            values.setdefault(found[1], []).append(number)
    return values


def figures(values, path, name, count=1):
    """Exactly count finite values printed under name."""
    found = values.get(name, [])
    if len(found) != count:
        raise DatasheetError(f"{path}: {count} of figure {name} expected, {len(found)} found")
    if not all(math.isfinite(value) for value in found):
        raise DatasheetError(f"{path}: figure {name} is not a number ({', '.join(f'{value:g}' for value in found)})")
    return found


def figure(values, path, name):
    return figures(values, path, name)[0]


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path):
    """Corners and rows of a signoff configuration and the limits that it includes, the included ones first."""
    config = read_toml(path)
    include = config.get("include", [])
    parts = [read_toml(ROOT / name) for name in ([include] if isinstance(include, str) else include)] + [config]
    corners = [corner for part in parts for corner in part.get("corner", [])]
    names = tuple(corner.get("name") for corner in corners)
    if not corners or None in names:
        raise DatasheetError(f"{path}: no named corners")

    rows = []
    for spec in (spec for part in parts for spec in part.get("spec", [])):
        try:
            row = Row(spec["name"], spec["about"], spec["figure"], spec["unit"], spec.get("min"), spec.get("max"),
                      tuple(spec.get("corners", names)), bool(spec.get("stretch", False)))
        except KeyError as error:
            raise DatasheetError(f"{path}: row {spec.get('name', '?')} has no {error}") from None
        if row.low is None and row.high is None:
            raise DatasheetError(f"{path}: row {row.name} has no limit")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return corners, rows


def read_report(path):
    """report.json of a sign-off run, with its verdict, figures and checks."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in ("verdict", "figures", "checks") if key not in report]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return report


def read_values(path, rows, corners):
    """The figures of each row at each corner and mismatch sample, by row name."""
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    units = {row.name: row.unit for row in rows}
    names = {corner["name"] for corner in corners}
    values = {row.name: [] for row in rows}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        if name not in units:
            raise DatasheetError(f"{path}, line {number}: no row {name} in the configuration")
        if unit != units[name]:
            raise DatasheetError(f"{path}, line {number}: {name} in {unit}, not {units[name]}")
        corner = where.split(" ")[0]
        if corner not in names:
            raise DatasheetError(f"{path}, line {number}: no corner {corner}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {name} reads '{text}'") from None
        values[name].append(Value(corner, where, value))
    return values


def margin(row, value):
    """How far a figure lies inside its limit, in the row's unit; negative when the limit is missed."""
    sides = []
    if row.high is not None:
        sides.append(row.high - value)
    if row.low is not None:
        sides.append(value - row.low)
    return min(sides)


def worst(row, values):
    """The value with the least margin; a value that is not a number is the worst of all."""
    if not values:
        return None
    return min(values, key=lambda item: margin(row, item.value) if math.isfinite(item.value) else -math.inf)


def met(row, value):
    return math.isfinite(value) and margin(row, value) >= 0


def view(folder):
    """What a bench folder simulated, from the headers of its cells.spice."""
    extracted = set(EXTRACTED.findall(read_text(Path(folder) / "cells.spice")))
    if {"div2_core", "div2_bias"} <= extracted:
        return "extracted core and bias"
    if extracted:
        return f"extracted {' and '.join(sorted(extracted))}, other blocks schematic"
    return "schematic"


def read_model_edges(path, corner):
    """The model's lock edges (low, high) in GHz by mode and input power in dBm, nan where it finds no lock."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line is not a comment")
    edges = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != 5:
            raise DatasheetError(f"{path}, line {number}: {len(words)} fields, not 5")
        name, mode, *numbers = words
        if name != corner:
            raise DatasheetError(f"{path}, line {number}: corner {name}, not {corner}")
        if mode not in MODES:
            raise DatasheetError(f"{path}, line {number}: no mode {mode}")
        try:
            dbm, low, high = (float(word) for word in numbers)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: unreadable edges '{line.strip()}'") from None
        if math.isnan(low) != math.isnan(high) or not math.isnan(low) and not low < high:
            raise DatasheetError(f"{path}, line {number}: edges {low:g} and {high:g} GHz make no lock range")
        if (mode, dbm) in edges:
            raise DatasheetError(f"{path}, line {number}: {mode} edges at {dbm:g} dBm given twice")
        edges[(mode, dbm)] = (low, high)
    if not edges:
        raise DatasheetError(f"{path}: no edges")
    return edges


def same_edges(first, second):
    """Whether two runs give the model's edges within SAME_EDGE_GHZ, or both find no lock; nan differs from a number."""
    return all(math.isnan(a) == math.isnan(b) and not abs(a - b) > SAME_EDGE_GHZ for a, b in zip(first, second, strict=True))


def model_sweep(signoff, sweeps, corner):
    """The model's edges at every power of the sweep, 0 dBm from the sign-off run and the rest from the sweep.

    The sweep of a corner is lock.CORNER, or one run for each group of powers, lock.CORNER.N.
    """
    signoff_path = Path(signoff) / "spec" / "lock" / corner / "model_edges.txt"
    signed = read_model_edges(signoff_path, corner)
    folders = sorted(Path(sweeps).glob(f"lock.{corner}")) + sorted(Path(sweeps).glob(f"lock.{corner}.*[0-9]"))
    if not folders:
        raise DatasheetError(f"{Path(sweeps) / f'lock.{corner}'}: no sweep of the model at {corner}")
    edges = {}
    for folder in folders:
        sweep_path = folder / "spec" / "lock" / corner / "model_edges.txt"
        for key, found in read_model_edges(sweep_path, corner).items():
            if key in edges and not same_edges(edges[key], found):
                raise DatasheetError(f"{sweep_path}: {key[0]} edges at {key[1]:g} dBm differ from another sweep run's")
            edges[key] = found
    for mode in MODES:
        if (mode, 0.0) not in signed:
            raise DatasheetError(f"{signoff_path}: no {mode} edges at 0 dBm")
        if (mode, 0.0) in edges and not same_edges(edges[(mode, 0.0)], signed[(mode, 0.0)]):
            raise DatasheetError(f"{sweep_path}: {mode} edges at 0 dBm differ from {signoff_path}; one of the runs is stale")
        edges[(mode, 0.0)] = signed[(mode, 0.0)]
    for mode in MODES:
        for dbm in SWEEP_DBM:
            if (mode, dbm) not in edges:
                raise DatasheetError(f"{sweep_path}: no {mode} edges at {dbm:g} dBm")
    return edges


def band_swings(folder):
    """Input frequency (GHz), differential output swing (mVpp) and lock of every band run, by mode."""
    swings = {}
    for mode, frequencies in measure.BAND_GHZ.items():
        swings[mode] = []
        for ghz in frequencies:
            path = Path(folder) / f"band_{mode}_{round(ghz * 1000)}.txt"
            try:
                lock = measure.assess(measure.read_waveforms(path, ["tank", "out", "rf"]))
            except measure.MeasureError as error:
                raise DatasheetError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
            measured = 2 / lock.period / 1e9
            if abs(measured / ghz - 1) > 1e-3:
                raise DatasheetError(f"{path}: the input runs at {measured:.4f} GHz, not {ghz} GHz")
            swings[mode].append((ghz, lock.out_vpp * 1e3, lock.locked))
    return swings


def band_inputs(path):
    """Input impedance (ohm) and return loss (dB) of the band bench, by mode and input frequency (GHz)."""
    values = read_assignments(path)
    points = [(mode, ghz) for mode, frequencies in measure.BAND_GHZ.items() for ghz in frequencies
              if any(abs(ghz - point) < 1e-6 for point in measure.IMPEDANCE_GHZ)]
    real = figures(values, path, "zin_re_ohm", len(points))
    imaginary = figures(values, path, "zin_im_ohm", len(points))
    loss = figures(values, path, "return_loss_db", len(points))
    return {point: (complex(a, b), c) for point, a, b, c in zip(points, real, imaginary, loss)}


def lock_range(low, high):
    """Width (GHz) of a lock range and its width against its centre (%)."""
    if not low < high:
        raise DatasheetError(f"no lock range from {low:g} to {high:g} GHz")
    return high - low, 200 * (high - low) / (high + low)


def common_range(edges):
    """The range that locks at every corner, from (low, high) pairs."""
    return max(low for low, _ in edges), min(high for _, high in edges)


def holds(edges, band):
    """Whether a lock range (low, high) in GHz holds the band; a range of nan finds no lock."""
    low, high = edges
    return low <= band[0] and high >= band[1]


def least_power(model, mode, band):
    """The least input power (dBm) of the sweep from which the model's lock range holds the band at every corner
    and every higher power, and whether that is the sweep's lowest power, below which nothing is known."""
    held = {}
    for dbm in sorted(SWEEP_DBM):
        for corner, edges in model.items():
            if (mode, dbm) not in edges:
                raise DatasheetError(f"no model edges in {mode} mode at {dbm:g} dBm at {corner}")
        held[dbm] = all(holds(edges[(mode, dbm)], band) for edges in model.values())
    powers = sorted(held)
    if not held[powers[-1]]:
        raise DatasheetError(f"the model's {mode} lock range does not hold {band[0]:g} to {band[1]:g} GHz at every corner "
                             f"even at {powers[-1]:g} dBm")
    least = powers[-1]
    for dbm in reversed(powers):
        if not held[dbm]:
            break
        least = dbm
    return least, least == powers[0]


def band_of(rows, mode):
    """The specification's band of a mode, from the lock rows' limits: the low edge's max and the high edge's min."""
    low_row, high_row = (row_by_figure(rows, f"lock.{name}") for name in EDGES[mode])
    return low_row.high, high_row.low


def number(value, digits=4):
    return f"{value:.{digits}g}" if math.isfinite(value) else "not a number"


def link(target, out):
    return Path(os.path.relpath(Path(target).resolve(), Path(out).resolve())).as_posix()


def check_size(path):
    size = Path(path).stat().st_size
    if size > PNG_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than the {PNG_BYTES} that a datasheet plot may take")
    say(f"wrote {path} ({size / 1000:.0f} kB)")


def save(chart, path):
    chart.tight_layout()
    chart.savefig(path, dpi=70)
    plt.close(chart)
    check_size(path)


def row_by_figure(rows, name):
    for row in rows:
        if row.figure == name:
            return row
    raise DatasheetError(f"no row judges {name} in the configuration")


@dataclasses.dataclass
class Inputs:
    signoff: Path
    sweeps: Path
    corners: list
    rows: list
    report: dict
    values: dict
    lock: dict
    views: dict
    model: dict
    transistors: dict
    divide: dict
    band: dict
    swings: dict
    noise: dict
    sleep: float
    pin: dict


def gather(signoff, sweeps, config, bias):
    """Read every input of the datasheet, and fail on the first one that is missing or garbled."""
    signoff, sweeps, bias = Path(signoff), Path(sweeps), Path(bias)
    corners, rows = read_config(config)
    names = [corner["name"] for corner in corners]
    if missing := [name for name in ("tt", "fast") if name not in names]:
        raise DatasheetError(f"{config}: no corner {', '.join(missing)}, where the power rows are judged")
    report = read_report(signoff / "report.json")
    values = read_values(signoff / "spec" / "values.csv", rows, corners)

    # check the table against the report's own worst figures
    for row in rows:
        reported = report["figures"].get(f"spec.{row.name}")
        found = worst(row, values[row.name])
        if reported is not None and (found is None or not math.isclose(reported, found.value, rel_tol=1e-5)):
            raise DatasheetError(f"{signoff / 'report.json'}: spec.{row.name} is {reported}, "
                                 f"but values.csv gives {found.value if found else 'no value'}")

    # read the lock, divide, band and noise benches at every corner
    lock, views, model, transistors, divide, band, swings, noise = {}, {}, {}, {}, {}, {}, {}, {}
    for corner in names:
        say(f"reading corner {corner}")
        path = signoff / "spec" / "lock" / corner / "command.log"
        found = read_assignments(path)
        lock[corner] = {name: figure(found, path, name) for name in
                        ("r_wide", "r_lp", "growth_wide_per_ns", "growth_lp_per_ns", "model_lock_wide_ns", "model_lock_lp_ns",
                         "model_settle_wide_ns", "model_settle_lp_ns", "model_error_mhz")}
        lock[corner]["centre_ghz"] = {mode: figure(found, path, f"tank_centre_{mode}_ghz") for mode in MODES}
        transistors[corner] = {mode: tuple(figure(found, path, name) for name in EDGES[mode]) for mode in MODES}
        model[corner] = model_sweep(signoff, sweeps, corner)

        path = signoff / "spec" / "divide" / corner / "post.log"
        found = read_assignments(path)
        divide[corner] = {"settle_ns": {mode: figure(found, path, f"settle_{mode}_ns") for mode in measure.DIVIDE_RUNS},
                          "grow_ns": {mode: figure(found, path, f"grow_{mode}_ns") for mode in measure.DIVIDE_RUNS},
                          "wide_mw": figure(found, path, "wide_mw"), "lp_mw": figure(found, path, "lp_mw")}

        folder = signoff / "spec" / "band" / corner
        found = read_assignments(folder / "post.log")
        band[corner] = {"inputs": band_inputs(folder / "post.log"),
                        **{name: figure(found, folder / "post.log", name) for name in
                           ("tank_peak_v", "stress_v", "stress_edge_v", "stress_hv_v", "junction_peak_na", "junction_mean_na")}}
        swings[corner] = band_swings(folder)

        path = signoff / "spec" / "noise" / corner / "command.log"
        found = read_assignments(path)
        noise[corner] = {name: figure(found, path, name) for name in
                         ("input_pn_dbc", "wide_pn_dbc", "lp_pn_dbc", "pn_excess_db", "wide_own_dbc", "lp_own_dbc",
                          "wide_input_1db_dbc", "lp_input_1db_dbc")}

        for bench in ("lock", "divide", "band", "noise"):
            views[(bench, corner)] = view(signoff / "spec" / bench / corner)

    # power-down current at fast
    sleep = signoff / "spec" / "sleep" / "fast"
    current = figure(read_assignments(sleep / "post.log"), sleep / "post.log", "idd_ua")
    views[("sleep", "fast")] = view(sleep)

    # the ibias pin's voltage and the headroom that it leaves the source, from the bias block's own run
    pin = {}
    for corner in names:
        path = bias / "spec" / "bias" / corner / "run.log"
        found = read_assignments(path)
        pin[corner] = {name: figure(found, path, f"wide_{name}") for name in ("ibias_v", "headroom_v", "ibias_ua")}
        drawn = "div2_bias" in EXTRACTED.findall(read_text(path.parent / "cells.spice"))
        views[("bias", corner)] = "extracted div2_bias" if drawn else "schematic of div2_bias"
    return Inputs(signoff, sweeps, corners, rows, report, values, lock, views, model, transistors, divide, band, swings,
                  noise, current, pin)


def plot_lock_range(inputs, path):
    chart, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, mode in zip(axes, MODES):
        low_row, high_row = (row_by_figure(inputs.rows, f"lock.{name}") for name in EDGES[mode])
        axis.axhspan(low_row.high, high_row.low, color="0.85", label="specification's range")
        for corner, colour in zip(inputs.model, COLOURS):
            edges = [inputs.model[corner][(mode, dbm)] for dbm in SWEEP_DBM]
            axis.plot(SWEEP_DBM, [low for low, _ in edges], "-", color=colour, label=f"{corner}, model")
            axis.plot(SWEEP_DBM, [high for _, high in edges], "-", color=colour)
            axis.plot([0, 0], inputs.transistors[corner][mode], "o", color=colour, mfc="none", label=f"{corner}, transistors")
        axis.set_title(MODES[mode], fontsize=10)
        axis.set_xlabel("input power (dBm)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("input frequency (GHz)")
    axes[1].legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    save(chart, path)


def plot_swing(inputs, path):
    limit = row_by_figure(inputs.rows, "band.vpp_mv").low
    chart, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    for axis, mode in zip(axes, MODES):
        for corner, colour in zip(inputs.swings, COLOURS):
            points = inputs.swings[corner][mode]
            axis.plot([ghz for ghz, _, _ in points], [vpp for _, vpp, _ in points], "o-", color=colour, ms=4, label=corner)
            unlocked = [(ghz, vpp) for ghz, vpp, locked in points if not locked]
            if unlocked:
                axis.plot(*zip(*unlocked), "x", color="k", ms=8, label=f"{corner}, not locked")
        axis.axhline(limit, color="0.4", ls="--", lw=1, label="specification's least swing")
        axis.set_ylim(bottom=0)
        axis.set_title(MODES[mode], fontsize=10)
        axis.set_xlabel("input frequency (GHz)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("output swing (mVpp differential)")
    axes[1].legend(fontsize=7, loc="lower right")
    save(chart, path)


def place(where):
    """'tt sample 1' as 'tt, mismatch sample 1'."""
    corner, _, sample = where.partition(" sample ")
    return f"{corner}, mismatch sample {sample}" if sample else corner


def run_name(bench, where):
    return f"`{RUN}`, bench {bench}, corner {place(where)}"


def results(inputs):
    """The results table and the list of rows that are not met or not measured."""
    names = [corner["name"] for corner in inputs.corners]
    lines = [f"| row | limit | {' | '.join(names)} | margin | from | run |", "|---|---|" + "---:|" * len(names) + "---:|---|---|"]
    pending = {item["name"]: item.get("pending") for item in inputs.report["checks"].get("spec", {}).get("items", [])}
    open_rows = []
    for row in inputs.rows:
        values = inputs.values[row.name]
        cells = []
        for corner in names:
            found = worst(row, [value for value in values if value.corner == corner])
            if corner not in row.corners:
                cells.append("")
            elif found is None:
                cells.append("not measured")
            else:
                cells.append(f"{number(found.value)}" + ("" if met(row, found.value) else ", not met"))
        found = worst(row, values)
        label = f"{row.about} (`{row.name}`)"
        if found is None:
            lines.append(f"| {label} | {row.limit} | {' | '.join(cells)} | not measured | | |")
            open_rows.append((row, "has no figure in this run", pending.get(row.name)))
            continue
        folder = inputs.signoff / "spec" / row.bench / found.where.replace(" ", "_")
        source = view(folder)
        if row.figure in MODEL_FIGURES:
            source = MODEL_FIGURES[row.figure].format(view=source)
        left = margin(row, found.value) if math.isfinite(found.value) else math.nan
        shown = f"{left:+.3g} {row.unit}" + ("" if met(row, found.value) else ", not met")
        lines.append(f"| {label} | {row.limit} | {' | '.join(cells)} | {shown} | {source} | {run_name(row.bench, found.where)} |")
        if not met(row, found.value):
            open_rows.append((row, f"reads {number(found.value)} {row.unit} at {found.where}", pending.get(row.name)))
    return lines, open_rows


def document(inputs, out, pictures):
    names = [corner["name"] for corner in inputs.corners]
    table, open_rows = results(inputs)
    lock_png, enable_png, swing_png = "datasheet_lock_range.png", "datasheet_enable.png", "datasheet_swing.png"
    core_png, bias_png = (Path(pictures) / f"div2_{block}_layout.png" for block in ("core", "bias"))
    for path in (core_png, bias_png):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such layout picture (make pictures draws it)")
    corners_md = ROOT / "doc" / "corners.md"
    if not corners_md.is_file():
        raise DatasheetError(f"{corners_md}: no such file")

    # worst figures quoted in the text
    def worst_of(name):
        row = next(row for row in inputs.rows if row.name == name)
        found = worst(row, inputs.values[row.name])
        if found is None:
            raise DatasheetError(f"{inputs.signoff / 'spec' / 'values.csv'}: no figure of row {name}")
        return found, row

    settle, settle_row = worst_of("lock_time")
    gates, _ = worst_of("bias_start_gates")
    kick, kick_row = worst_of("kick_decay")
    decay, decay_row = worst_of("kick_margin")
    step, _ = worst_of("tank_code_step")
    power_wide, power_row = worst_of("power_wide")
    power_lp, _ = worst_of("power_lp")
    pd_row = row_by_figure(inputs.rows, "sleep.idd_ua")
    verdict = inputs.report["verdict"]

    pin_low = min(inputs.pin[corner]["ibias_v"] for corner in names)
    pin_high = max(inputs.pin[corner]["ibias_v"] for corner in names)
    nominal = max(((inputs.divide[corner]["settle_ns"][mode], corner, mode) for corner in names for mode in MODES))

    text = [
        "*Generated by `make datasheet` (benches/datasheet.py) from the runs that it names. Do not edit this file by hand.*",
        "",
        "**Every figure in this datasheet belongs to the design before the power step (2.8 mA wide tail, "
        "1.3 mA low-power tail), and the [README's Results](../README.md#results) give the present figures.**",
        "",
        "# div2 datasheet",
        "",
        "div2 is a regenerative (Miller) divide-by-two on SKY130 for the 4.8 GHz synthesizer of a duty-cycled sensor-node "
        "radio. It divides a 4.6 to 5.0 GHz differential input at 0 dBm by two, to a 2.3 to 2.5 GHz CML output, and draws "
        "almost no current while en is low.",
        "",
        "The input reaches a Gilbert mixer twice. It drives the gates of the input pair through on-chip coupling capacitors, "
        "and a transformer whose secondary sits between the source nodes of the two switching pairs steers the tail current "
        "directly. The mixer's LC-loaded IF output feeds its own LO port, so one switching pair is cross-coupled and the other "
        "diode-connected, and the input pumps the tank at twice the output frequency. This is the transformer-injection "
        f"technique of \"{CHANG}\" (Chang, Tan and Hsu), Section II. The mode pin selects a wide-lock bias (2.8 mA tail) or a "
        "low-power bias (1.3 mA tail) that stays below self-oscillation, so that in low-power mode the divider runs only on "
        "injected power.",
        "",
        "```",
        "                 primary, center tap at vss",
        "  rfp ──┬────────────────┬───── C ── gp ── M1 ──┐ srcp ── M3/M4 cross pair ──┐",
        "        │  div2_xfmr     │                      │   │                        │",
        "        │  secondary ────┼──────────────────────┼───┤                        ├── tankp/tankn ── div2_coil (center tap at vdd)",
        "        │                │                      │   │                        │        │        div2_tank (tune1, tune0)",
        "  rfn ──┴────────────────┴───── C ── gn ── M2 ──┘ srcn ── M5/M6 diode pair ──┘        └── div2_buf ── outp/outn",
        "                       div2_couple   │    div2_core",
        "                                    vg            tail",
        "  ibias, en, mode ──────────── div2_bias ─────────┴──── btail (buffer tail)",
        "```",
        "",
        "## Pins",
        "",
        "| pin | direction | levels | function |",
        "|---|---|---|---|",
        "| rfp, rfn | input | 0 V DC, 0 dBm differential from 50 ohm | 4.6 to 5.0 GHz input at the transformer primary, whose center tap is at vss, so you need no external coupling |",
        "| outp, outn | output | CML, DC just below vdd | 2.3 to 2.5 GHz differential output for the gates of a differential pair |",
        f"| ibias | input | 50 uA into the pin, at {pin_low:.2f} to {pin_high:.2f} V | reference current, sourced from vdd by a PMOS "
        "mirror output |",
        "| en | input | CMOS, 0 V or vdd | high runs the divider, low powers it down |",
        "| mode | input | CMOS, 0 V or vdd | high selects wide mode, low selects low-power mode, change it only with en low |",
        "| tune1, tune0 | input | CMOS, 0 V or vdd | tank code, static, change it only with en low |",
        "| vdd, vss | supply | 1.62 to 1.98 V | one supply for every block |",
        "",
        "The ibias pin sits at the reference's own gate-source voltage, so the chip's current source must stay in saturation "
        "with the headroom below left to it. With en low the IP draws no current from the pin, and the source's output "
        f"rises to vdd. From `signoff run signoff/div2_bias.toml`, bench bias, on the {inputs.views[('bias', names[0])]}:",
        "",
        "| corner | pin (V) | headroom to vdd (V) | current that the bench's PMOS mirror delivers (uA) |",
        "|---|---:|---:|---:|",
        *(f"| {corner} | {inputs.pin[corner]['ibias_v']:.3f} | {inputs.pin[corner]['headroom_v']:.3f} | "
          f"{inputs.pin[corner]['ibias_ua']:.1f} |" for corner in names),
        "",
        "## Operating conditions",
        "",
        "| condition | range |",
        "|---|---|",
        "| supply (vdd) | 1.62 to 1.98 V |",
        "| temperature | -40 to 85 C |",
        "| input | 0 dBm available from a balanced 50 ohm source |",
        "| input frequency | 4.6 to 5.0 GHz in wide mode, 4.78 to 4.98 GHz in low-power mode |",
        "| ibias | 50 uA, sourced from vdd |",
        "| output load | the next stage's input pair (two nfet_01v8 of 8/0.15 um on a 0.3 mA tail) and 20 fF a side |",
        "| tank code | 1 (tune1 low, tune0 high) in both modes at every corner |",
        "",
        "Every figure below is simulated at these corners:",
        "",
        "| corner | process | vdd (V) | temperature (C) | resistors and capacitors |",
        "|---|---|---:|---:|---|",
        *(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} | {corner.get('temp', '')} | "
          f"{corner.get('res', 'nominal')} R, {corner.get('cap', 'nominal')} C |" for corner in inputs.corners),
        "",
        "## Operation",
        "",
        "Set mode and the tank code while en is low, then raise en. The bias starts first, and the tank grows from its own "
        "noise until the output locks to half the input. In the nominal divide runs the output phase came within 5 degrees "
        f"of its final value at most {number(nominal[0], 3)} ns after en (at {nominal[1]}, {MODES[nominal[2]]}), and in the "
        f"mismatch samples of the row lock_time at most {number(settle.value, 3)} ns (at {place(settle.where)}), against "
        f"{settle_row.limit}. The input-pair gates were within 20 mV after {number(gates.value, 3)} ns. In low-power mode "
        f"with no input a kick on the tank decays to {number(kick.value, 3)} {kick_row.unit} within 100 ns, and the tank's "
        f"envelope decays at {number(decay.value, 3)} per us or faster (at {place(decay.where)}), so the divider does not "
        "oscillate on its own.",
        "",
        "The tank centre at the output, with code 1 and en high, is:",
        "",
        "| corner | wide mode (GHz) | low-power mode (GHz) |",
        "|---|---:|---:|",
        *(f"| {corner} | {number(inputs.lock[corner]['centre_ghz']['wide'])} | {number(inputs.lock[corner]['centre_ghz']['lp'])} |"
          for corner in names),
        "",
        f"One step of the tank code moves the centre by at least {number(step.value, 3)} % (tank bench).",
        "",
        "## Results",
        "",
        f"The table holds every row of the specification and the project's own rows, from `{RUN}`, which ended in "
        f"SIGNOFF {verdict}. Only a "
        "SIGNOFF PASS means that the design is signed off. Each corner's figure is the worst of the runs at that corner, "
        "mismatch samples included where a row asks for them. The margin is the worst figure's distance inside its limit, "
        "negative where the limit is missed, and the last two columns say what that run simulated and which run it was. A "
        "blank cell is a corner at which the row is not judged.",
        "",
        *table,
        "",
    ]
    if open_rows:
        text += ["These rows are not met, or have no figure:", ""]
        for row, state, reason in open_rows:
            text.append(f"- `{row.name}` {state} against {row.limit}." + (f" Open item: {reason}." if reason else ""))
        text.append("")

    # main curves
    lock_view = inputs.views[("lock", names[0])]
    text += [
        "## Lock range against input power",
        "",
        f"![Lock range against input power]({lock_png})",
        "",
        "*Lines are the model's lock edges at each corner, from "
        f"`{SWEEP_RUN} --corner CORNER` (make datasheet) and, at 0 dBm, from `{RUN}`, bench lock. Points are the "
        f"transistors' edges at 0 dBm on the {lock_view}, from `{RUN}`, bench lock. The grey band is the specification's "
        "range.*",
        "",
        "The model's edges at 0 dBm against the transistors':",
        "",
        "| corner | edge | model (GHz) | transistors (GHz) | difference (MHz) |",
        "|---|---|---:|---:|---:|",
    ]
    for corner in names:
        for mode in MODES:
            for side, index in (("low", 0), ("high", 1)):
                model_ghz = inputs.model[corner][(mode, 0.0)][index]
                transistor_ghz = inputs.transistors[corner][mode][index]
                text.append(f"| {corner} | {MODES[mode]}, {side} | {number(model_ghz)} | {number(transistor_ghz)} | "
                            f"{number((model_ghz - transistor_ghz) * 1e3, 3)} |")
    text += [
        "",
        "## Enable to lock",
        "",
        f"![Enable to lock at 4.88 GHz]({enable_png})",
        "",
        f"*The divide bench at tt, 0 dBm at 4.88 GHz, en rising at 5 ns, on the {inputs.views[('divide', 'tt')]}, from "
        f"`{RUN}`, bench divide, corner tt.*",
        "",
        "Two times from en at 4.88 GHz, each from the divide bench's nominal run on the transistors and from the model of the "
        "lock bench: until the output's component at half the input reaches the lock test's 50 mVpp, and until the output "
        "phase comes and stays within 5 degrees of its final value. The model's pump ratio r and growth rate are beside them.",
        "",
        "| corner | mode | 50 mVpp, divide bench (ns) | 50 mVpp, model (ns) | phase, divide bench (ns) | phase, model (ns) | "
        "model r | model growth (1/ns) |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
        *(f"| {corner} | {MODES[mode]} | {number(inputs.divide[corner]['grow_ns'][mode], 3)} | "
          f"{number(inputs.lock[corner][f'model_lock_{mode}_ns'], 3)} | {number(inputs.divide[corner]['settle_ns'][mode], 3)} | "
          f"{number(inputs.lock[corner][f'model_settle_{mode}_ns'], 3)} | {inputs.lock[corner][f'r_{mode}']:.2f} | "
          f"{number(inputs.lock[corner][f'growth_{mode}_per_ns'], 3)} |" for corner in names for mode in MODES),
        "",
        "## Output swing",
        "",
        f"![Output swing across the band]({swing_png})",
        "",
        f"*Differential output swing into the next stage's input pair, the smallest cycle of the last 20, from the band bench "
        f"on the {inputs.views[('band', names[0])]} at every corner, `{RUN}`, bench band.*",
        "",
        "The tank swings around vdd. The band bench gives its peak, the largest voltage across any two terminals of any "
        "1.8 V MOSFET outside and inside the 1 ns after each en edge (the band runs and a run in each mode in which en "
        "falls while the divider runs), the same for the 5 V devices that stand across the whole supply, and the largest "
        "forward current of the tank switches' junctions, whose nodes dip below vss with the tank's common mode:",
        "",
        "| corner | tank peak (V) | 1.8 V devices (V) | 1.8 V devices at the en edges (V) | 5 V devices (V) | "
        "junction peak (nA) | junction mean (nA) |",
        "|---|---:|---:|---:|---:|---:|---:|",
        *(f"| {corner} | {number(inputs.band[corner]['tank_peak_v'])} | {number(inputs.band[corner]['stress_v'])} | "
          f"{number(inputs.band[corner]['stress_edge_v'])} | {number(inputs.band[corner]['stress_hv_v'])} | "
          f"{number(inputs.band[corner]['junction_peak_na'], 3)} | {number(inputs.band[corner]['junction_mean_na'], 3)} |"
          for corner in names),
        "",
        "## Layout",
        "",
        "The core and its bias are drawn, and every transistor figure above simulates their extraction. The tank, buffer and "
        f"input coupling are schematics, and the coils are lumped models. The layouts are described in [div2 layout]({link(ROOT / 'doc' / 'layout.md', out)}).",
        "",
        f"![div2_core layout]({link(core_png, out)})",
        "",
        "*div2_core as drawn by layout/draw.py, implants hidden (make pictures).*",
        "",
        f"![div2_bias layout]({link(bias_png, out)})",
        "",
        "*div2_bias as drawn by layout/draw.py, implants hidden (make pictures).*",
        "",
        "## Input impedance and return loss",
        "",
        "The input is left unmatched. In lock it presents, at the pins and against the 50 ohm source (band bench, "
        f"`{RUN}`):",
        "",
        "| corner | mode | input (GHz) | impedance (ohm) | return loss (dB) |",
        "|---|---|---:|---:|---:|",
    ]
    for corner in names:
        for (mode, ghz), (impedance, loss) in inputs.band[corner]["inputs"].items():
            text.append(f"| {corner} | {MODES[mode]} | {ghz:.3f} | {impedance.real:.0f} {'+' if impedance.imag >= 0 else '-'} "
                        f"j{abs(impedance.imag):.0f} | {number(loss, 3)} |")
    text += [
        "",
        "## Power and power-down",
        "",
        f"While dividing 0 dBm at 4.88 GHz at tt, div2 takes {number(power_wide.value, 3)} {power_row.unit} in wide mode and "
        f"{number(power_lp.value, 3)} {power_row.unit} in low-power mode from vdd and ibias (divide bench). With en low and "
        f"no input it draws {number(inputs.sleep, 3)} {pd_row.unit} from vdd and ibias at fast (sleep bench on the "
        f"{inputs.views[('sleep', 'fast')]}, `{RUN}`), against {pd_row.limit}.",
        "",
        "## Crossings and mismatch",
        "",
        "Outside CI, the shortest benches were also run at five crossings of the supply, temperature, process and parasitic "
        "ranges, and the divide, band and lock benches with fixed-seed mismatch samples at tt. The figures, misses included, "
        f"and the commands that made them are in [Crossings and mismatch]({link(corners_md, out)}).",
        "",
        "## Phase noise",
        "",
        "ngspice has no periodic noise analysis, so the output phase noise is an estimate from .noise. The model adds the "
        "divider's own noise to the input's phase noise minus 6 dB. The own noise is the output's noise density at 1 MHz "
        "from the carrier in a .noise run of the whole divider with en high and no input, over the square of the output's "
        "amplitude in a locked run at 0 dBm. That .noise run linearises the divider at its DC operating point, where the quad "
        "is biased but neither pumped nor switching, and its regeneration lifts the tank's noise well above kT/C. It is not "
        "the noise of the locked, switching divider, which ngspice cannot compute.",
        "",
        "The row's input is the synthesizer's budget at 1 MHz from 4.8 GHz: Leeson's formula for an LC VCO that carries "
        "1 mW in a tank of Q 10, with a noise factor of 2. The integer-N loop steps 4 MHz, so its bandwidth lies well below "
        f"1 MHz and the VCO's own noise reaches the divider. At 1 MHz from the carrier (noise bench, `{RUN}`):",
        "",
        "| corner | input (dBc/Hz) | mode | output (dBc/Hz) | own floor (dBc/Hz) | input at which the excess reaches 1 dB (dBc/Hz) |",
        "|---|---:|---|---:|---:|---:|",
        *(f"| {corner} | {number(inputs.noise[corner]['input_pn_dbc'], 5)} | {MODES[mode]} | "
          f"{number(inputs.noise[corner][f'{mode}_pn_dbc'], 5)} | {number(inputs.noise[corner][f'{mode}_own_dbc'], 5)} | "
          f"{number(inputs.noise[corner][f'{mode}_input_1db_dbc'], 5)} |" for corner in names for mode in MODES),
        "",
        "The output's excess over the input minus 6 dB against the input's phase noise, from each mode's own floor above:",
        "",
        "| corner | mode | " + " | ".join(f"{level} dBc/Hz" for level in NOISE_SWEEP_DBC) + " |",
        "|---|---|" + "---:|" * len(NOISE_SWEEP_DBC),
        *(f"| {corner} | {MODES[mode]} | "
          + " | ".join(f"{excess_over_divided(inputs.noise[corner][f'{mode}_own_dbc'], level):.2f}" for level in NOISE_SWEEP_DBC)
          + " |" for corner in names for mode in MODES),
        "",
        f"The stretch row `phase_noise` asks for {row_by_figure(inputs.rows, 'noise.pn_excess_db').bounds} at the budget's input "
        "and gates nothing.",
        "",
    ]
    text += comparison(inputs)
    return text, {"lock": Path(out) / lock_png, "enable": Path(out) / enable_png, "swing": Path(out) / swing_png}


def excess_over_divided(own_dbc, input_dbc):
    """The output's phase noise over the input's less 6 dB, in dB, for an own floor added to the divided input."""
    divided = input_dbc - 20 * math.log10(2)
    return 10 * math.log10(1 + 10 ** ((own_dbc - divided) / 10))


def comparison(inputs):
    """Lock range and power of div2 beside the two reference dividers."""
    names = [corner["name"] for corner in inputs.corners]
    lines = [
        "## Comparison",
        "",
        "div2's lock range is the one that holds at every corner at 0 dBm on the transistors, and its power is at tt. The "
        "references' figures are measured at 0 dBm input too.",
        "",
        "| divider | setting | lock range (GHz) | width (GHz) | width against centre (%) | power (mW) | GHz/mW | %/mW | "
        "least input (dBm) |",
        "|---|---|---|---:|---:|---:|---:|---:|---|",
    ]
    bands = {}
    for mode in MODES:
        low, high = common_range([inputs.transistors[corner][mode] for corner in names])
        width, percent = lock_range(low, high)
        power = inputs.divide["tt"][f"{mode}_mw"]
        bands[mode] = band_of(inputs.rows, mode)
        least, lowest = least_power(inputs.model, mode, bands[mode])
        shown = f"{least:g} or less, model" if lowest else f"{least:g}, model"
        lines.append(f"| div2 | {MODES[mode]} | {low:.3f} to {high:.3f} | {width:.2f} | {percent:.1f} | {power:.2f} | "
                     f"{width / power:.2f} | {percent / power:.1f} | {shown} |")
    for reference in REFERENCES:
        width, percent = lock_range(reference.low_ghz, reference.high_ghz)
        lines.append(f"| {reference.authors} | {reference.setting} | "
                     f"{reference.low_ghz:g} to {reference.high_ghz:g} | {width:.1f} | {percent:.1f} | {reference.power_mw:g} | "
                     f"{width / reference.power_mw:.2f} | {percent / reference.power_mw:.1f} | {reference.least_input} |")
    step = min(abs(a - b) for a, b in zip(SWEEP_DBM, SWEEP_DBM[1:]))
    lines += ["", f"div2's least input comes from the model, not from the transistors: it is the lowest power of `{SWEEP_RUN} "
              f"--corner CORNER` (make datasheet), with 0 dBm from `{RUN}`, bench lock, at which the model's lock range holds "
              f"{bands['wide'][0]:.2f} to {bands['wide'][1]:.2f} GHz in wide mode and {bands['lp'][0]:.2f} to {bands['lp'][1]:.2f} GHz "
              f"in low-power mode at every corner and at every higher power. The sweep steps by {step:g} dB. The papers plot "
              "their input sensitivity but quote no power that holds their whole range. For Chang, Tan and Hsu the column "
              "gives the two points that Section III quotes: the notch of the wide-lock bias's curve at 64 GHz, and the input "
              "level at which the low-power bias runs at its least power, 0.81 mW. Hsu and Fu quote no input power besides "
              "the 0 dBm at which they define their lock range."]

    # cite each paper once
    cited = []
    for reference in REFERENCES:
        text = f"\"{reference.title}\" ({reference.authors}), {reference.section}"
        if text not in cited:
            cited.append(text)
    lines += ["", f"The references' figures come from {' and from '.join(cited)}. They are measurements of chips that run "
              "at several times div2's frequency, while div2's are simulations that hold at every corner, so the width "
              "against the centre compares them more fairly than the width in GHz."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the runs in build/.")
    parser.add_argument("--signoff", default="build/signoff/div2", help="folder of signoff run signoff/div2.toml")
    parser.add_argument("--sweeps", default="build/datasheet", help="folder of the model's power sweeps, lock.CORNER")
    parser.add_argument("--bias", default="build/signoff/div2_bias", help="folder of signoff run signoff/div2_bias.toml")
    parser.add_argument("--config", default="signoff/div2.toml")
    parser.add_argument("--pictures", default="doc", help="folder of the layout pictures")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        inputs = gather(args.signoff, args.sweeps, args.config, args.bias)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        text, plots = document(inputs, out, args.pictures)

        # draw the plots, then write the page
        plot_lock_range(inputs, plots["lock"])
        divide_tt = inputs.signoff / "spec" / "divide" / "tt"
        plot_divide.plot(divide_tt, plots["enable"], RUN, inputs.views[("divide", "tt")])
        check_size(plots["enable"])
        plot_swing(inputs, plots["swing"])
        (out / "datasheet.md").write_text("\n".join(text) + "\n")
        say(f"wrote {out / 'datasheet.md'}")
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
