#!/usr/bin/env python3
# ==============================================================================
# plots.py  --  tuning curve and lock transient figures
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE        = (6, 4)
DPI         = 100
TARGETS_MHZ = (320, 640)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_columns(path, names):
    """Named columns of a comma-separated file whose first line holds the names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data under its header")

    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")

    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} holds a line that is not numbers: {error}")
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has rows that do not match its {len(header)} columns or are not finite")
    return {name: data[:, header.index(name)] for name in names}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def tuning_figure(columns, title):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    band = columns["band"].astype(int)
    for code in np.unique(band):
        rows = band == code
        order = np.argsort(columns["vctl_v"][rows])
        axis.plot(columns["vctl_v"][rows][order], columns["freq_mhz"][rows][order], marker=".", label=f"band {code}")

    for target in TARGETS_MHZ:
        axis.axhline(target, color="black", linestyle="--", linewidth=0.8)
        axis.annotate(f"{target} MHz", (1.0, target), xycoords=("axes fraction", "data"),
                      xytext=(-4, 3), textcoords="offset points", ha="right", fontsize=8)

    axis.set_xlabel("vctl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(title or "Ring tuning")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    return figure


def lock_figure(columns, title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI)

    upper.plot(columns["cycle"], columns["error_ps"], marker=".", linewidth=0.8)
    upper.axhline(0, color="black", linewidth=0.5)
    upper.set_xlabel("reference cycle")
    upper.set_ylabel("error (ps)")
    upper.grid(True, linewidth=0.3)

    lower.plot(columns["time_ns"], columns["vctl_v"], linewidth=0.8)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctl (V)")
    lower.grid(True, linewidth=0.3)

    upper.set_title(title or "Lock transient")
    return figure


FIGURES = {
    "tuning": (tuning_figure, ("band", "vctl_v", "freq_mhz")),
    "lock":   (lock_figure,   ("cycle", "time_ns", "error_ps", "vctl_v")),
}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw a figure of the clock multiplier from a CSV file.")
    parser.add_argument("kind", choices=sorted(FIGURES))
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="", help="figure title naming the corner, e.g. 'Ring tuning, tt_027C_1v80'")
    options = parser.parse_args(arguments)

    draw, names = FIGURES[options.kind]
    try:
        columns = read_columns(options.csv, names)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    figure = draw(columns, options.title)
    source = f"Made by scripts/plots.py from {options.csv}"
    figure.text(0.01, 0.01, source, fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(options.png, metadata={"Software": "scripts/plots.py", "Source": str(options.csv)})
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
