# ============================================================================
# plots.py : datasheet curves from the record runs
# ============================================================================
# Generator of doc/gain_noise.png, doc/sensitivity.png and doc/settling.png;
# the Makefile's plots target runs it on the folders that its record
# targets leave in build/records.

import csv
import glob
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_figures(path):
    """The 'name = number' lines that a command bench printed."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {match.group(1)} is not a number") from None
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def read_csv(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise PlotError(f"{path}: too few rows")
    try:
        return np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise PlotError(f"{path}: not a number row") from None


def sweep_points(folder, corner):
    """(carrier dBm, sensitivity dBm) of every carrier level run at a corner."""
    points = []
    for run in sorted(glob.glob(os.path.join(folder, "spec", "model_blocks", f"{corner}_carrier_*"))):
        figures = read_figures(os.path.join(run, "command.log"))
        for name in ("carrier_dbm", "sensitivity_dbm"):
            if name not in figures:
                raise PlotError(f"{run}: no {name}")
        points.append((figures["carrier_dbm"], figures["sensitivity_dbm"]))
    if not points:
        raise PlotError(f"{folder}: no carrier runs at {corner}")
    return sorted(points)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def axes(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, panels = plt.subplots(rows, 1, figsize=(SIZE[0], SIZE[1] * rows), sharex=rows > 1)
    return plt, figure, panels


def gain_noise(folder, output):
    plt, figure, (top, bottom) = axes(2)
    for corner in CORNERS:
        run = os.path.join(folder, "spec", "model_blocks", corner)
        gain = read_csv(os.path.join(run, "model_gain.csv"))
        noise = read_csv(os.path.join(run, "model_noise.csv"))
        band = (gain[:, 0] >= 1e3) & (gain[:, 0] <= 10e6)
        top.semilogx(gain[band, 0], gain[band, 1], label=corner)
        bottom.loglog(noise[:, 0], noise[:, 1], label=corner)
    top.set_ylabel("gain (dB)")
    top.set_title("Model: conversion gain and pin-referred noise under the -5 dBm carrier")
    bottom.set_ylabel("noise (nV/rtHz)")
    bottom.set_xlabel("offset from the LO (Hz)")
    for panel in (top, bottom):
        panel.grid(True, which="both", alpha=0.3)
        panel.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def sensitivity(folder, output):
    plt, figure, panel = axes()
    for corner in CORNERS:
        points = np.array(sweep_points(folder, corner))
        panel.plot(points[:, 0], points[:, 1], marker="o", label=corner)
    panel.axhline(-70, color="black", linestyle="--", linewidth=1, label="-70 dBm")
    panel.set_xlabel("carrier at the pin (dBm)")
    panel.set_ylabel("sensitivity (dBm)")
    panel.set_title("Model: sensitivity at 10 dB SNR in 250 kHz")
    panel.grid(True, alpha=0.3)
    panel.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def settling(folder, corner, output):
    data = measure.read_wrdata(os.path.join(folder, "spec", "settle", corner, "settle.txt"))
    time = measure.column(data, "time")
    output_mv = measure.differential(data, "v(outp)", "v(outn)") * 1e3
    since = (time - measure.RX_START) * 1e6
    plt, figure, (top, bottom) = axes(2)
    top.plot(since, output_mv, linewidth=0.6)
    top.set_ylabel("output (mV)")
    top.set_title(f"Extracted core: output after the -5 dBm carrier step at {corner}")
    bottom.plot(since, output_mv, linewidth=0.6)
    for level in (-20, 20):
        bottom.axhline(level, color="black", linestyle="--", linewidth=1)
    bottom.axvline(8, color="grey", linewidth=1)
    bottom.set_ylim(-40, 40)
    bottom.set_xlabel("time from receive start (us)")
    bottom.set_ylabel("output (mV)")
    for panel in (top, bottom):
        panel.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv):
    if len(argv) == 4 and argv[1] == "gain-noise":
        gain_noise(argv[2], argv[3])
    elif len(argv) == 4 and argv[1] == "sensitivity":
        sensitivity(argv[2], argv[3])
    elif len(argv) == 5 and argv[1] == "settling":
        settling(argv[2], argv[3], argv[4])
    else:
        raise PlotError("usage: plots.py gain-noise|sensitivity FOLDER PNG, "
                        "or settling FOLDER CORNER PNG")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")
