"""Sleep-bench waveform files in ngspice's wrdata layout, whole and damaged"""

from pathlib import Path

# 201 points at 1 ns, as the sleep bench writes with wr_singlescale and wr_vecnames
IDD_A = 8.0941e-10
IIB_A = 2.4420e-12
POINTS = 201


def rows():
    lines = [" time              idd               iib              "]
    for step in range(POINTS):
        wobble = 1 + 1e-6 * ((step * 7) % 5 - 2)
        lines.append(f" {step * 1e-9:.10e}  {IDD_A * wobble:.10e}  {IIB_A:.10e} ")
    return lines


def write(folder, kind="whole"):
    """Write sleep.txt into folder: whole, garbled (a broken number), cut (a short last line), no_header or empty."""
    lines = rows()
    if kind == "garbled":
        lines[120] = lines[120].replace("e-07", ".3e-07", 1)
    elif kind == "cut":
        lines[-1] = lines[-1][:30]
    elif kind == "no_header":
        lines = lines[1:]
    elif kind == "empty":
        lines = []
    elif kind != "whole":
        raise ValueError(f"no sleep case {kind}")
    path = Path(folder) / "sleep.txt"
    path.write_text("\n".join(lines) + ("\n" if lines and kind != "cut" else ""))
    return path
