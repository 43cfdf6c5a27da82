import math

import numpy as np
import pytest

from tac import noise
from tac.measure import MeasureError

PARTS = ("id", "1overf", "rd", "rs")


def listing(devices):
    """An ngspice 'print all' listing of integrated noise with each device's parts."""
    lines = [f"onoise_total = {math.sqrt(sum(v * v for v in devices.values())):.6e}"]
    for path, value in devices.items():
        lines.append(f"onoise_total.m.{path} = {value:.6e}")
        for part in PARTS:
            lines.append(f"onoise_total.m.{path}.{part} = {value / 2:.6e}")
        lines.append(f"inoise_total.m.{path} = {value * 7:.6e}")
    return "\n".join(lines) + "\n"


def density_file(frequency, columns):
    names = ["frequency"] + list(columns)
    rows = [" ".join(names)]
    for index, f in enumerate(frequency):
        rows.append(" ".join(f"{x:.9e}" for x in [f] + [columns[n][index] for n in columns]))
    return "\n".join(rows) + "\n"


HELD = {
    "xcore.xfol.msky130_fd_pr__nfet_03v3_nvt": 100e-6,
    "xcore.xfsink1.msky130_fd_pr__nfet_01v8": 80e-6,
    "xadc.xgaten.msky130_fd_pr__nfet_01v8": 60e-6,
    "xcore.xsw.msky130_fd_pr__nfet_01v8": 300e-6,
    "xcore.xlog.msky130_fd_pr__nfet_01v8": 200e-6,
}


def test_group_sums_devices_not_their_parts():
    values = noise.read_listing(listing(HELD))
    held = noise.group_rms(values, ("xcore.xfol", "xcore.xfsink", "xadc."))
    assert held == pytest.approx(math.sqrt(100**2 + 80**2 + 60**2) * 1e-6, rel=1e-5)


def test_group_needs_a_device():
    values = noise.read_listing(listing(HELD))
    with pytest.raises(MeasureError):
        noise.group_rms(values, ("xcore.xnone",))


def test_garbled_listing_fails():
    text = listing(HELD).replace("= 1.000000e-04", "= 1.0x0e-04", 1)
    with pytest.raises(MeasureError):
        noise.read_listing(text)
    with pytest.raises(MeasureError):
        noise.read_listing("onoise_total.m.xcore.xfol.m = 1e-4\n")


def test_current_density_divides_by_impedance_squared():
    frequency = np.array([10.0, 100.0, 1000.0])
    volts = np.full(3, 2e-9)
    columns = {
        "onoise.m.xcore.xlinm1.msky130_fd_pr__pfet_01v8": volts,
        "onoise.m.xcore.xlinm1.msky130_fd_pr__pfet_01v8.id": volts,
        "onoise.m.xcore.xlinc.msky130_fd_pr__pfet_01v8": volts,
        "onoise.m.xcore.xlog.msky130_fd_pr__nfet_01v8": 50 * volts,
    }
    got, table = noise.read_density(density_file(frequency, columns))
    assert np.allclose(got, frequency)
    density = noise.current_density(table, 1e5, ("xcore.xlin",))
    assert np.allclose(density, 2 * (2e-9 / 1e5) ** 2, rtol=1e-6)


def test_cut_density_file_fails():
    frequency = np.array([10.0, 100.0, 1000.0])
    text = density_file(frequency, {"onoise.m.xcore.xlinc.m": np.ones(3)})
    with pytest.raises(MeasureError):
        noise.read_density("\n".join(text.splitlines()[:2]))
    with pytest.raises(MeasureError):
        noise.read_density(text.rsplit(" ", 1)[0])


def test_white_shot_noise_integrates_to_q_i_t():
    current = 5.5e-9
    frequency = np.logspace(1, 7, 31)
    density = np.full_like(frequency, 2 * noise.ELEMENTARY_CHARGE * current)
    charge = noise.integrated_charge(frequency, density, 1.936e-6)
    expected = math.sqrt(noise.ELEMENTARY_CHARGE * current * 1.936e-6)
    assert charge == pytest.approx(expected, rel=0.01)
    # twice the density or twice the time is root two more charge
    assert noise.integrated_charge(frequency, 2 * density, 1.936e-6) == pytest.approx(
        math.sqrt(2) * expected, rel=0.01)
    assert noise.integrated_charge(frequency, density, 2 * 1.936e-6) == pytest.approx(
        math.sqrt(2) * expected, rel=0.01)


def test_high_frequency_noise_counts_little():
    frequency = np.logspace(1, 7, 31)
    white = np.full_like(frequency, 1e-28)
    raised = np.where(frequency > 2e6, 1e-27, 1e-28)
    base = noise.integrated_charge(frequency, white, 1.936e-6)
    assert base < noise.integrated_charge(frequency, raised, 1.936e-6) < 1.2 * base


def test_integration_refuses_bad_density():
    frequency = np.logspace(1, 7, 31)
    with pytest.raises(MeasureError):
        noise.integrated_charge(frequency, np.zeros_like(frequency), 1e-6)
    with pytest.raises(MeasureError):
        noise.integrated_charge(frequency, np.full(5, 1e-28), 1e-6)


def test_combine_takes_the_worse_ramp_level_in_both_orders():
    log, linear, worst = noise.combine(0.5e-3, 0.3e-3, 0.2e-3, 0.8e-3, 0.9)
    assert log == pytest.approx(math.sqrt((0.9 * 0.5)**2 + 0.2**2) * 1e-3)
    assert linear == pytest.approx(math.sqrt(0.81 * (0.8**2 + 0.5**2) + 0.2**2) * 1e-3)
    assert worst == linear
    log, linear, worst = noise.combine(0.3e-3, 0.5e-3, 0.2e-3, 0.1e-3, 0.9)
    assert log == pytest.approx(math.sqrt((0.9 * 0.5)**2 + 0.2**2) * 1e-3)
    assert linear == pytest.approx(math.sqrt(0.81 * (0.1**2 + 0.3**2) + 0.2**2) * 1e-3)
    assert worst == log


CORE_NETLIST = """.subckt tac_core vdd vss vbnc plin nbias ramp track trackb ghold gdump out
xlog mid ramp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
xsw ramp track hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25
xlinm1 lsrc plin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
xlch hold ghold lsrc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
xlcd ramp gdump lsrc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xfol vdd hold out vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5
xfsink1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
.ends tac_core
"""


def write_run(folder, slope=2e5, gain=0.9, end=True, swap=False):
    current = 5e-9
    impedance = 2e4
    scalars = [
        "hold_full_v = 0.0005",
        "hold_floor_v = 0.0004",
        f"linear_current_a = {current}",
        f"hold_impedance_ohm = {impedance}",
        "plin_to_hold = -0.5",
        f"linear_slope_v_s = {slope}",
        f"output_slope_v_s = {gain * slope}",
    ]
    if end:
        scalars.append("end of run")
    (folder / "scalars.txt").write_text("\n".join(scalars) + "\n")
    (folder / "cells.spice").write_text(CORE_NETLIST)
    quiet = listing(HELD)
    loud = listing({**HELD, "xadc.xgaten.msky130_fd_pr__nfet_01v8": 90e-6})
    (folder / "held_full.txt").write_text(loud if swap else quiet)
    (folder / "held_floor.txt").write_text(quiet if swap else loud)
    frequency = np.logspace(1, 7, 31)
    # full shot noise of the current, seen across the impedance
    volts = np.full_like(frequency, math.sqrt(2 * noise.ELEMENTARY_CHARGE * current) * impedance)
    columns = {"onoise.m.xcore.xlch.msky130_fd_pr__pfet_01v8": volts,
               "onoise.m.xcore.xlog.msky130_fd_pr__nfet_01v8": 10 * volts}
    (folder / "linear.txt").write_text(density_file(frequency, columns))
    # the bias block's part, as large again as the source's own once carried to the hold node
    plin = {"onoise.m.xbias.xln3.msky130_fd_pr__nfet_01v8": volts / 0.5,
            "onoise.m.xbias.xpb1.xu1.msky130_fd_pr__nfet_01v8": 100 * volts}
    (folder / "plin.txt").write_text(density_file(frequency, plin))


@pytest.mark.parametrize("swap", [False, True])
def test_figures_of_a_known_run(tmp_path, swap):
    write_run(tmp_path, swap=swap)
    values = noise.figures(tmp_path)
    capacitance = 5e-9 / 2e5
    shot = math.sqrt(2 * noise.ELEMENTARY_CHARGE * 5e-9 * noise.LINEAR_TIME) / capacitance
    held = math.sqrt(100**2 + 80**2 + 90**2) * 1e-6
    assert values["linear_cap_ff"] == pytest.approx(25.0)
    assert values["follower_gain"] == pytest.approx(0.9)
    assert values["shot_ratio"] == pytest.approx(math.sqrt(2), rel=0.01)
    assert values["bias_shot_mv"] == pytest.approx(1e3 * shot / math.sqrt(2), rel=0.01)
    assert values["shot_mv"] == pytest.approx(1e3 * shot, rel=0.01)
    assert values["held_mv"] == pytest.approx(1e3 * held, rel=1e-5)
    assert values["log_mv"] == pytest.approx(1e3 * math.hypot(0.9 * 0.5e-3, held), rel=1e-5)
    assert values["lin_mv"] == pytest.approx(
        1e3 * math.sqrt(0.81 * (shot**2 + 0.5e-3**2) + held**2), rel=0.01)
    assert values["out_mv"] == values["lin_mv"]


def test_run_cut_short_or_missing_fails(tmp_path):
    write_run(tmp_path, end=False)
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)
    (tmp_path / "linear.txt").unlink()
    scalars = tmp_path / "scalars.txt"
    scalars.write_text(scalars.read_text() + "end of run\n")
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)


@pytest.mark.parametrize("slope, gain", [(-2e5, 0.9), (2e5, 0.0), (2e5, 1.5)])
def test_bad_slopes_fail(tmp_path, slope, gain):
    write_run(tmp_path, slope=slope, gain=gain)
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)


def test_core_groups_follow_nets_not_names():
    # an extracted core numbers its devices, and the nets still tell them apart
    extracted = """* tac_core, extracted
.subckt tac_core vdd vss vbnc plin nbias ramp track trackb ghold gdump out
X0 ls9 plin ls10 vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.06 ps=0.72 w=0.42 l=4
X5 out hold vdd vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
X10 hold track ramp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25
X11 vss nbias out vss sky130_fd_pr__nfet_01v8 w=1 l=2
X13 lsrc gdump ramp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
X21 hold ghold lsrc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
X24 hold vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 gdump ghold 4.4e-16
.ends
"""
    held, linear = noise.core_groups(extracted)
    assert held == ("xcore.x11.", "xcore.x5.")
    assert linear == ("xcore.x0.", "xcore.x21.")


def test_core_groups_need_the_core():
    with pytest.raises(MeasureError):
        noise.core_groups(CORE_NETLIST.replace("tac_core", "tac_other"))
    with pytest.raises(MeasureError):
        noise.core_groups(CORE_NETLIST.replace(" out ", " dump ").replace("tac_core vdd", "tac_core vdd"))
