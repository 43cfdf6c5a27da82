"""Model bench: block simulations for the model's parameters, the transistors' 32 held values, and
the model against them, at the corner that signoff gives.
"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from tac import measure, model, noise

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NOISE_DECK = ROOT / "benches" / "noise.sp"
TIMEOUT = 1200

# nominal currents, only to place the sweeps
LAW_LOW = 0.1e-6
LAW_POINTS = 72
NOMINAL_FLOOR = 1.8e-6
NOMINAL_FULL = 20e-6

# edge runs: the step line's source rises at 2 ns and the run ends at 6 ns
EDGE_TIME = 2e-9
EDGE_END = 6e-9
# sample runs: photon at 2 ns, linear run with log_end at 2 ns and the photon at 202 ns
PHOTON_TIME = 2e-9
LINEAR_TIMES = (52e-9, 152e-9)
LINEAR_SPAN = 200e-9
RESOLUTION_DISTANCE = 1.0


class BenchError(measure.MeasureError):
    pass


def simulate(name, folder, settings, deck=None):
    """Run one deck in its own folder with the corner's header and netlist and return the folder."""
    deck = deck or DECKS / f"{name}.sp"
    lines = deck.read_text().splitlines()
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    text = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        text.append(line)
        if line.strip() == ".control":
            for key, value in settings.items():
                if isinstance(value, (list, tuple, np.ndarray)):
                    text.append(f"compose {key} values " + " ".join(f"{v:.9g}" for v in value))
                else:
                    text.append(f"let {key} = {value:.9g}")
    (run / "run.sp").write_text("\n".join(text) + "\n")
    (run / ".spiceinit").write_text("set num_threads=1\n")
    with open(run / "run.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from error
    output = (run / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {run}/run.log")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return run


def table(path, width, header=True):
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"missing bench output: {error}") from error
    if header:
        lines = lines[1:]
    for line in lines:
        if not line.strip() or line.strip() == "end of run":
            continue
        fields = line.split()
        if len(fields) != width:
            raise BenchError(f"{path}: garbled row {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}: garbled row {line!r}") from error
    if not rows:
        raise BenchError(f"{path}: no rows")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a value is not a number")
    return values


def scalars(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"missing bench output: {error}") from error
    return measure.read_figures(text, names)


def finished(path):
    try:
        if "end of run" not in Path(path).read_text():
            raise BenchError(f"{path}: the run stopped early")
    except OSError as error:
        raise BenchError(f"missing bench output: {error}") from error


def edge(path):
    """The unit's share of its settled current against the time since its step line's edge."""
    values = table(path, 2, header=False)
    time, current = values[:, 0], values[:, 1]
    before = current[(time > EDGE_TIME - 0.5e-9) & (time < EDGE_TIME)]
    if before.size == 0:
        raise BenchError(f"{path}: no points before the edge")
    base = float(np.mean(before))
    after = time >= EDGE_TIME
    unit = float(current[-1]) - base
    if unit <= 0:
        raise BenchError(f"{path}: the unit never turned on")
    return time[after] - EDGE_TIME, (current[after] - base) / unit


def edge_delay(since, share):
    """Delay of the ideal step that carries the same charge as the edge."""
    return float(since[-1] - np.trapezoid(share, since))


def collect(folder):
    """Run every block simulation and return the parameters."""
    header = {"law_low": LAW_LOW, "law_points": LAW_POINTS}
    run = simulate("law", folder, header)
    finished(run / "law.txt")
    law_rows = table(run / "law.txt", 2)
    law = model.LogLaw(law_rows[:, 0], law_rows[:, 1])

    fixed = 0.5 * float(law.gate(NOMINAL_FLOOR) + law.gate(NOMINAL_FULL))
    run = simulate("ramp", folder, {"fixed_level": fixed})
    finished(run / "units.txt")
    units = table(run / "units.txt", 2)
    if units[:, 0].tolist() != list(range(model.STEPS + 1)):
        raise BenchError("ramp: need the floor and 32 units in order")
    floor = float(units[0, 1])
    unit = np.diff(units[:, 1])
    first_time, first_share = edge(run / "edge_first.txt")
    middle_time, middle_share = edge(run / "edge_middle.txt")

    run = simulate("cap", folder, {})
    cap = scalars(run / "cap.txt", ("cap_f", "floor_v"))

    full = floor + float(np.sum(unit))
    levels = [floor, floor + np.sum(unit[:4]), floor + np.sum(unit[:16]), full]
    run = simulate("sample", folder, {"pedestal_levels": levels, "delay_low": floor,
                                      "delay_high": floor + float(unit[0]), "full_current": full})
    pedestal = table(run / "pedestal.txt", 3)
    delay_held = scalars(run / "delay.txt", ("held_v",))["held_v"]
    delay_wave = table(run / "delay_log.txt", 2, header=False)
    linear = scalars(run / "linear.txt", ("log_v", "hold_a", "hold_b", "held_v"))

    offset, slope = model.fit_line(pedestal[:, 1], pedestal[:, 2] - pedestal[:, 1])
    sampled = (delay_held - offset) / (1 + slope)
    time, log_v = delay_wave[:, 0], delay_wave[:, 1]
    rising = np.nonzero((time > 0.35e-9) & (log_v >= sampled))[0]
    if rising.size == 0:
        raise BenchError("sample: the moving log node never reached the held level")
    index = rising[0]
    fraction = (sampled - log_v[index - 1]) / (log_v[index] - log_v[index - 1])
    sample_delay = time[index - 1] + fraction * (time[index] - time[index - 1]) - PHOTON_TIME

    linear_slope = (linear["hold_b"] - linear["hold_a"]) / (LINEAR_TIMES[1] - LINEAR_TIMES[0])
    linear_offset = linear["held_v"] - linear["log_v"] - linear_slope * LINEAR_SPAN

    low = float(law.gate(floor)) - 0.1
    high = min(float(law.gate(full)) + 0.7, float(os.environ.get("SIGNOFF_VDD", "1.8")) - 0.1)
    run = simulate("follower", folder, {"follower_low": low, "follower_high": high,
                                        "floor_current": floor})
    finished(run / "follower_done.txt")
    follower = table(run / "follower.txt", 3, header=False)
    steered = table(run / "steered.txt", 2, header=False)
    if steered.shape[0] != follower.shape[0]:
        raise BenchError("follower: the two sweeps differ in length")

    run = simulate("noise", folder, {}, deck=NOISE_DECK)
    shutil.copy(os.environ["SIGNOFF_NETLIST"], run / "cells.spice")
    held_noise = noise.figures(run)

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "law_current_a": law_rows[:, 0].tolist(),
        "law_log_v": law_rows[:, 1].tolist(),
        "floor_a": floor,
        "unit_a": unit.tolist(),
        "cap_f": cap["cap_f"],
        "edge_first_time_s": first_time.tolist(),
        "edge_first_share": first_share.tolist(),
        "edge_time_s": middle_time.tolist(),
        "edge_share": middle_share.tolist(),
        "pedestal_log_v": pedestal[:, 1].tolist(),
        "pedestal_held_v": pedestal[:, 2].tolist(),
        "sample_delay_s": float(sample_delay),
        "follower_hold_v": follower[:, 0].tolist(),
        "follower_out_v": follower[:, 1].tolist(),
        "leak_a": follower[:, 2].tolist(),
        "linear_a": (steered[:, 1] - follower[:, 2]).tolist(),
        "linear_slope_v_s": float(linear_slope),
        "linear_offset_v": float(linear_offset),
        "noise_log_v": 1e-3 * held_noise["log_mv"],
        "noise_linear_v": 1e-3 * held_noise["lin_mv"],
    }


def transistors(folder):
    run = simulate("held", folder, {})
    finished(run / "held.txt")
    held = table(run / "held.txt", 3)
    if held[:, 0].tolist() != list(range(1, model.STEPS + 1)):
        raise BenchError("held: need steps 1 to 32 in order")
    return held[:, 2]


def figures(folder):
    folder = Path(folder)
    parameters = model.check_parameters(collect(folder))
    (folder / "params.json").write_text(json.dumps(
        {name: (value.tolist() if isinstance(value, np.ndarray) else value)
         for name, value in parameters.items()}, indent=1) + "\n")
    transfer = model.Transfer(parameters)
    predicted = transfer.bench_held()
    measured = transistors(folder)
    error = predicted - measured
    with open(folder / "model_held.txt", "w") as out:
        out.write("k transistors_v model_v\n")
        for step in range(model.STEPS):
            out.write(f"{step + 1} {measured[step]:.6f} {predicted[step]:.6f}\n")

    decoder = model.Decoder.from_transfer(transfer)
    join = transfer.transfer([model.LOG_WINDOW + 1e-12])[0] - transfer.transfer([model.LOG_WINDOW - 0.3e-9])[0]
    return {
        "err_mv": 1e3 * float(np.max(np.abs(error))),
        "step1_err_mv": 1e3 * float(error[0]),
        "res_1m_m": decoder.resolution(RESOLUTION_DISTANCE),
        "law_mv_dec": 1e3 * transfer.law.slope_per_decade(parameters["floor_a"]),
        "cap_ff": 1e15 * parameters["cap_f"],
        "hold_cap_ff": 1e15 * transfer.hold_cap,
        "sample_delay_ps": 1e12 * parameters["sample_delay_s"],
        "edge_first_delay_ps": 1e12 * edge_delay(parameters["edge_first_time_s"], parameters["edge_first_share"]),
        "edge_delay_ps": 1e12 * edge_delay(parameters["edge_time_s"], parameters["edge_share"]),
        "pedestal_mv": 1e3 * float(transfer.pedestal(parameters["pedestal_log_v"][0])),
        "join_mv": 1e3 * float(join),
        "noise_log_mv": 1e3 * parameters["noise_log_v"],
        **calibration_figures(transfer, decoder),
    }


def distance_label(distance):
    return f"{distance:g}".replace(".", "p") + "m"


def calibration_figures(transfer, decoder=None):
    """The die's calibrated decode against the transfer's own, in metres and in code widths."""
    found = {}
    ratios = []
    for distance, difference, width in model.calibration_error(transfer, decoder):
        label = distance_label(distance)
        ratios.append(abs(difference) / width)
        found[f"cal_diff_{label}_m"] = difference
        found[f"cal_width_{label}_m"] = width
        found[f"cal_diff_widths_{label}"] = ratios[-1]
    found["cal_diff_widths"] = max(ratios)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.report("model", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
