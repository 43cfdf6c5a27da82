"""Transfer model of the converter, from time of flight to the held output and back to range.

Every parameter comes from the block simulations of the model bench (tac/model_bench.py) at one
corner, written to a parameter file that load_parameters reads.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from tac.measure import MeasureError

STEPS = 32
STEP_TIME = 2e-9
LOG_WINDOW = STEPS * STEP_TIME
LINEAR_END = 2e-6
READ_TIME = 2e-6
LIGHT_SPEED = 299_792_458.0
ADC_BITS = 8
ADC_LSB = 7.7e-3

PARAMETERS = {
    "corner": str,
    "law_current_a": list,
    "law_log_v": list,
    "floor_a": float,
    "unit_a": list,
    "cap_f": float,
    "edge_first_time_s": list,
    "edge_first_share": list,
    "edge_time_s": list,
    "edge_share": list,
    "pedestal_log_v": list,
    "pedestal_held_v": list,
    "sample_delay_s": float,
    "follower_hold_v": list,
    "follower_out_v": list,
    "leak_a": list,
    "linear_a": list,
    "linear_slope_v_s": float,
    "linear_offset_v": float,
    "noise_log_v": float,
    "noise_linear_v": float,
}


class ModelError(MeasureError):
    pass


def load_parameters(path):
    """Read and check a parameter file written by the model bench."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from error
    return check_parameters(data)


def check_parameters(data):
    if not isinstance(data, dict):
        raise ModelError("parameters must be a table")
    missing = [name for name in PARAMETERS if name not in data]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    checked = {}
    for name, kind in PARAMETERS.items():
        value = data[name]
        if kind is str:
            if not isinstance(value, str):
                raise ModelError(f"{name} must be text")
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a number, got {value!r}")
            value = float(value)
        else:
            try:
                value = np.asarray(value, dtype=float)
            except (TypeError, ValueError) as error:
                raise ModelError(f"{name} must be a list of numbers") from error
            if value.ndim != 1 or value.size == 0 or not np.all(np.isfinite(value)):
                raise ModelError(f"{name} must be a list of numbers")
        checked[name] = value
    if checked["unit_a"].size != STEPS:
        raise ModelError(f"unit_a needs {STEPS} unit currents")
    for group in (("law_current_a", "law_log_v"),
                  ("pedestal_log_v", "pedestal_held_v"),
                  ("edge_first_time_s", "edge_first_share"), ("edge_time_s", "edge_share"),
                  ("follower_hold_v", "follower_out_v", "leak_a", "linear_a")):
        sizes = {checked[name].size for name in group}
        if len(sizes) != 1:
            raise ModelError("lists of unequal length: " + ", ".join(group))
    if checked["cap_f"] <= 0 or checked["floor_a"] <= 0 or np.any(checked["unit_a"] <= 0):
        raise ModelError("the node capacitance and the ramp currents must be positive")
    return checked


class LogLaw:
    """Gate voltage of the cascoded log device against the current into the log node."""

    def __init__(self, current, volts):
        current = np.asarray(current, dtype=float)
        volts = np.asarray(volts, dtype=float)
        if np.any(current <= 0) or np.any(np.diff(current) <= 0) or np.any(np.diff(volts) <= 0):
            raise ModelError("the log law must rise with a rising positive current")
        self.log_current = np.log(current)
        self.volts = volts
        self._volts = PchipInterpolator(self.log_current, volts, extrapolate=True)
        self._current = PchipInterpolator(volts, self.log_current, extrapolate=True)

    def gate(self, current):
        return self._volts(np.log(current))

    def current(self, volts):
        return np.exp(self._current(volts))

    def current_slope(self, volts):
        """d ln(Id) / dVg."""
        return self._current(volts, 1)

    def slope_per_decade(self, current):
        """n UT ln 10 in subthreshold, larger where the device bends into moderate inversion."""
        return float(self._volts(np.log(current), 1) * math.log(10))


def fit_line(x, y):
    slope, offset = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(offset), float(slope)


class Transfer:
    def __init__(self, parameters):
        p = parameters
        self.p = p
        self.law = LogLaw(p["law_current_a"], p["law_log_v"])

        # pedestal, held minus tracked, as a constant and a slope in the held level
        pedestal = p["pedestal_held_v"] - p["pedestal_log_v"]
        self.pedestal_offset, self.pedestal_slope = fit_line(p["pedestal_log_v"], pedestal)

        order = np.argsort(p["follower_hold_v"])
        hold = p["follower_hold_v"][order]
        self._follower = PchipInterpolator(hold, p["follower_out_v"][order], extrapolate=True)
        self._leak = PchipInterpolator(hold, p["leak_a"][order], extrapolate=True)
        self._linear = PchipInterpolator(hold, p["linear_a"][order], extrapolate=True)

        # hold node capacitance from the linear current and the slope it makes
        middle = 0.5 * (hold[0] + hold[-1])
        self.hold_cap = float(self._linear(middle)) / p["linear_slope_v_s"]
        if self.hold_cap <= 0:
            raise ModelError("the linear current and its slope disagree in sign")

    # ramp current
    def edge_shape(self, since, at_shot):
        """A unit's share of its own current, since its step line's edge, as one unit drove a fixed node.

        A unit that turns on with ramp_en at the shot has its own shape, because ramp_en reaches
        every unit's gate at once.
        """
        name = "edge_first" if at_shot else "edge"
        time = self.p[f"{name}_time_s"]
        return np.interp(since, time, self.p[f"{name}_share"], left=0.0, right=1.0)

    def ramp_current(self, time, on_times=None):
        """I(t) = If + Is,1 + ... + Is,k, each unit's share rising as its edge did."""
        if on_times is None:
            on_times = STEP_TIME * np.arange(STEPS)
        time = np.asarray(time, dtype=float)
        current = np.full(time.shape, self.p["floor_a"])
        for unit, on in zip(self.p["unit_a"], on_times):
            current += unit * self.edge_shape(time - on, on <= 0)
        return current

    # log node settling, C dVg/dt = I(t) - Id(Vg)
    def log_node(self, time, current):
        """The log node on a time grid, rows of current being separate runs from the floor level.

        The trapezoidal rule with a few Newton steps is used, because the node's time constant
        runs from about 0.1 ns at full ramp to several ns at the floor.
        """
        cap = self.p["cap_f"]
        current = np.atleast_2d(current)
        volts = np.empty_like(current)
        volts[:, 0] = self.law.gate(self.p["floor_a"])
        steps = np.diff(time)
        for index, step in enumerate(steps):
            before = volts[:, index]
            drive = (current[:, index] - self.law.current(before)) / cap
            guess = before + step * drive
            for _ in range(4):
                device = self.law.current(guess)
                residue = guess - before - 0.5 * step * (drive + (current[:, index + 1] - device) / cap)
                slope = 1 + 0.5 * step / cap * device * self.law.current_slope(guess)
                guess = guess - residue / slope
            volts[:, index + 1] = guess
        return volts

    # sample, hold and follower
    def pedestal(self, volts):
        return self.pedestal_offset + self.pedestal_slope * volts

    def follower(self, hold):
        return self._follower(hold)

    def droop(self, hold, duration):
        return self._leak(hold) / self.hold_cap * duration

    def held_hold(self, sampled):
        return sampled + self.pedestal(sampled)

    def held_out(self, hold, duration):
        return self.follower(hold + self.droop(hold, duration))

    def log_held(self, photons, read_after, on_times=None, grid=5e-12):
        """Held output for photons in the log window, read read_after seconds after each."""
        photons = np.asarray(photons, dtype=float)
        sample = photons + self.p["sample_delay_s"]
        time = np.arange(-1e-9, float(np.max(sample)) + 2 * grid, grid)
        node = self.log_node(time, self.ramp_current(time, on_times))[0]
        hold = self.held_hold(np.interp(sample, time, node))
        return self.held_out(hold, read_after)

    # linear segment
    def full_level(self):
        return float(self.law.gate(self.p["floor_a"] + np.sum(self.p["unit_a"])))

    def linear_held(self, photons, read_after):
        """Held output for photons after log_end, the linear current on the hold capacitor."""
        photons = np.asarray(photons, dtype=float)
        hold = (self.full_level() + self.p["linear_offset_v"]
                + self.p["linear_slope_v_s"] * (photons - LOG_WINDOW))
        return self.held_out(hold, read_after)

    def noise(self, photons):
        """Rms held output, from the .noise estimate, log and linear detections apart."""
        photons = np.asarray(photons, dtype=float)
        return np.where(photons < LOG_WINDOW, self.p["noise_log_v"], self.p["noise_linear_v"])

    def transfer(self, photons, read_time=READ_TIME):
        """Held output at the ADC's read, for photons anywhere in the frame."""
        photons = np.asarray(photons, dtype=float)
        result = np.empty_like(photons)
        log = photons < LOG_WINDOW
        if np.any(log):
            result[log] = self.log_held(photons[log], read_time - photons[log])
        if np.any(~log):
            result[~log] = self.linear_held(photons[~log], read_time - photons[~log])
        return result

    def bench_held(self, read_after=2.5e-9, photon_offset=1.7e-9, lead=2, grid=5e-12):
        """The 32 held values of the transistor run, with its stimulus.

        Steps more than lead ahead of the photon's own step rise at the shot there, so they do here.
        """
        steps = np.arange(1, STEPS + 1)
        photons = STEP_TIME * (steps - 1) + photon_offset
        sample = photons + self.p["sample_delay_s"]
        time = np.arange(-1e-9, float(np.max(sample)) + 2 * grid, grid)
        current = np.empty((STEPS, time.size))
        for step in steps:
            on_times = STEP_TIME * np.arange(STEPS)
            on_times[:max(0, step - lead)] = 0.0
            current[step - 1] = self.ramp_current(time, on_times)
        node = self.log_node(time, current)
        sampled = np.array([np.interp(sample[row], time, node[row]) for row in range(STEPS)])
        return self.held_out(self.held_hold(sampled), read_after)


# decode
def quantise(out):
    codes = np.floor(np.asarray(out, dtype=float) / ADC_LSB).astype(int)
    return np.clip(codes, 0, 2 ** ADC_BITS - 1)


def range_of(time):
    return LIGHT_SPEED * np.asarray(time, dtype=float) / 2


def time_of(distance):
    return 2 * np.asarray(distance, dtype=float) / LIGHT_SPEED


class Decoder:
    """Codes to range through a transfer sampled on a time grid."""

    def __init__(self, times, out):
        self.times = np.asarray(times, dtype=float)
        self.codes = quantise(out)
        self.spans = {}
        for code in np.unique(self.codes):
            chosen = self.times[self.codes == code]
            self.spans[int(code)] = (float(chosen.min()), float(chosen.max()))

    @classmethod
    def from_transfer(cls, transfer, log_step=5e-12, linear_step=0.2e-9):
        times = np.concatenate([np.arange(0, LOG_WINDOW, log_step),
                                np.arange(LOG_WINDOW, LINEAR_END, linear_step)])
        return cls(times, transfer.transfer(times))

    def code(self, distance):
        time = float(time_of(distance))
        index = int(np.searchsorted(self.times, time, side="right")) - 1
        if index < 0 or time > self.times[-1]:
            raise ModelError(f"{distance} m is outside the frame")
        return int(self.codes[index])

    def distance(self, code):
        """Middle of the range that a code stands for."""
        if code not in self.spans:
            raise ModelError(f"code {code} never occurs")
        low, high = self.spans[code]
        return float(range_of(0.5 * (low + high)))

    def resolution(self, distance):
        """Range width of the code that a target at this distance gives."""
        low, high = self.spans[self.code(distance)]
        grid = np.diff(self.times)
        index = int(np.searchsorted(self.times, high, side="left"))
        step = float(grid[min(index, grid.size - 1)])
        return float(range_of(high - low + step))
