#!/usr/bin/env python3
"""Write the datasheet's plots into doc/ from the benches that a signoff run left.

usage: scripts/datasheet_plots.py RUN_FOLDER LABEL
RUN_FOLDER is a signoff run's folder (build/signoff/tac), LABEL names that run on every plot.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tac import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DOC = Path(__file__).resolve().parent.parent / "doc"
SIZE = (7.0, 3.4)


def bench(root, name, corner):
    folder = root / "spec" / name / corner
    if not folder.is_dir():
        sys.exit(f"datasheet_plots: no run of {name} at {corner} under {root}")
    return folder


def transfers(root):
    return {corner: model.Transfer(model.load_parameters(bench(root, "model", corner) / "params.json"))
            for corner in CORNERS}


def held_output(root, label, models):
    figure, (log_axis, linear_axis) = plt.subplots(1, 2, figsize=SIZE)
    log_times = np.arange(0.1e-9, model.LOG_WINDOW, 20e-12)
    linear_times = np.linspace(model.LOG_WINDOW, model.LINEAR_END, 200)
    for corner in CORNERS:
        colour = COLOURS[corner]
        held = np.loadtxt(bench(root, "logcurve", corner) / "logcurve_held.txt", skiprows=1)
        linear = np.loadtxt(bench(root, "linear", corner) / "linear_held.txt", skiprows=1)
        transfer = models[corner]
        log_axis.plot(1e9 * log_times, transfer.log_held(log_times, 2.5e-9), color=colour, lw=0.8,
                      label=f"{corner} model")
        # photons 1.7 ns after each step's edge
        log_axis.plot(2 * (held[:, 0] - 1) + 1.7, held[:, 2], "o", ms=2.5, color=colour,
                      label=f"{corner} transistors")
        linear_axis.plot(1e9 * linear_times, transfer.linear_held(linear_times, 2.5e-9),
                         color=colour, lw=0.8)
        linear_axis.plot(linear[:, 0], linear[:, 1], "o", ms=2.5, color=colour)
    log_axis.set_xlabel("time of flight (ns)")
    log_axis.set_ylabel("held output (V)")
    log_axis.set_title("log segment", fontsize=9)
    linear_axis.set_xlabel("time of flight (ns)")
    linear_axis.set_title("linear segment", fontsize=9)
    log_axis.legend(fontsize=6, ncol=1)
    for axis in (log_axis, linear_axis):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"Held output against time of flight, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "held_output.png", dpi=100)


def finish(figure, axis, title, name, grid="major"):
    axis.grid(alpha=0.3, which=grid)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)


def model_error(root, label):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = np.loadtxt(bench(root, "model", corner) / "model_held.txt", skiprows=1)
        axis.plot(values[:, 0], 1e3 * (values[:, 2] - values[:, 1]), "o-", ms=3, lw=0.8,
                  color=COLOURS[corner], label=corner)
    axis.axhline(3, color="grey", lw=0.8, ls="--")
    axis.axhline(-3, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("step (photon 1.7 ns after its edge)")
    axis.set_ylabel("model minus transistors (mV)")
    axis.set_ylim(-4, 4)
    finish(figure, axis, f"Model against the transistors, {label}", "model_error.png")


def resolution(label, models):
    figure, axis = plt.subplots(figsize=SIZE)
    distances = np.geomspace(0.35, 290, 160)
    for corner in CORNERS:
        decoder = model.Decoder.from_transfer(models[corner])
        widths = [decoder.resolution(distance) for distance in distances]
        axis.plot(distances, widths, lw=0.8, color=COLOURS[corner], label=corner)
    axis.plot([1.0], [0.35], "kv", ms=5, label="0.35 m at 1 m")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("distance (m)")
    axis.set_ylabel("range width of one code (m)")
    finish(figure, axis, f"Range resolution from the model, 8-bit ADC of 7.7 mV, {label}",
           "resolution.png", grid="both")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    root = Path(sys.argv[1])
    label = sys.argv[2]
    models = transfers(root)
    held_output(root, label, models)
    model_error(root, label)
    resolution(label, models)


if __name__ == "__main__":
    main()
