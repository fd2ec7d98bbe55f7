"""Kit model header for sizing runs"""
import os
from pathlib import Path

CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "slow": ("ss", "high", "high", "high", "high", 1.62, -40),
    "fast": ("ff", "low", "low", "low", "low", 1.98, 85),
}


def combined_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SystemExit(f"no sky130A combined models under {root}")
    return path


def header(corner="tt"):
    process, res, cap, res_name, cap_name, vdd, temp = CORNERS[corner]
    base = combined_dir()
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res_name}__cap_{cap_name}.spice",
        f"rescap/res_{res_name}__cap_{cap_name}__lin.spice",
    ]
    lines += [f".include {base / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
