import math
from pathlib import Path

import numpy as np
import pytest

from tac import logcurve, measure

CASES = Path(__file__).parent / "cases"


def held_case():
    return logcurve.held_table(measure.read_table(CASES / "logcurve_held.txt", 6))


def history_case():
    return measure.read_table(CASES / "logcurve_history.txt", 3)


def write_held(folder, table):
    lines = ["k t_photon out hold log_open hold_early"]
    for index in range(logcurve.STEPS):
        values = " ".join(f"{table[name][index]:.9f}"
                          for name in ("out", "hold", "log_open", "hold_early"))
        lines.append(f"{index + 1} 0 {values}")
    (folder / "logcurve_held.txt").write_text("\n".join(lines) + "\n")


def test_known_log_curve():
    # out = 0.60 + 0.045 ln((t + 0.5 ns) / 1 ns), hold 0.2 V below, pedestal 5 + 0.1 k mV
    result = logcurve.held_figures(held_case())
    assert result["dev_pct"] < 0.01
    assert result["swing_mv"] == pytest.approx(45 * math.log(64.5 / 2.5), rel=1e-6)
    assert result["min_step_mv"] == pytest.approx(45 * math.log(64.5 / 62.5), rel=1e-6)
    assert result["ped_1_mv"] == pytest.approx(5.1, abs=1e-4)
    assert result["ped_16_mv"] == pytest.approx(6.6, abs=1e-4)
    assert result["ped_32_mv"] == pytest.approx(8.2, abs=1e-4)


def test_early_values_are_the_ones_fitted():
    table = held_case()
    assert logcurve.held_figures(table)["dev_early_pct"] < 0.01
    table["hold_early"][9] -= 0.05 * measure.swing(table["out"])
    result = logcurve.held_figures(table)
    assert result["dev_early_pct"] > 2.5
    assert result["dev_pct"] < 0.01


def test_early_shift_passes_through_follower_gain():
    table = held_case()
    bent = table["hold_early"].copy()
    bent[9] -= 0.004
    table["hold_early"] = bent
    halved = dict(table)
    halved["out"] = table["hold"][0] + 0.5 * (table["hold"] - table["hold"][0])
    # the same hold-node error is half as large at a half-gain output
    full = logcurve.held_figures(table)["dev_early_pct"]
    half = logcurve.held_figures(halved)["dev_early_pct"]
    assert half == pytest.approx(full, rel=0.02)


def test_history_picks_largest_in_both_orders():
    rows = history_case()
    assert logcurve.history_figure(rows) == pytest.approx(0.4, abs=1e-6)
    swapped = [[row[0], "step1" if row[1] == "miss" else "miss", row[2]] for row in rows]
    assert logcurve.history_figure(swapped) == pytest.approx(0.4, abs=1e-6)
    rows[5][2] = "0.7789"
    assert logcurve.history_figure(rows) == pytest.approx(0.6, abs=1e-6)


def test_history_run_missing_fails():
    with pytest.raises(measure.MeasureError):
        logcurve.history_figure(history_case()[:-1])


def test_short_table_fails(tmp_path):
    lines = (CASES / "logcurve_held.txt").read_text().splitlines()
    (tmp_path / "logcurve_held.txt").write_text("\n".join(lines[:-1]) + "\n")
    (tmp_path / "logcurve_history.txt").write_text((CASES / "logcurve_history.txt").read_text())
    with pytest.raises(measure.MeasureError):
        logcurve.figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    table = held_case()
    write_held(tmp_path, table)
    text = (tmp_path / "logcurve_held.txt").read_text().replace(
        f"{table['out'][4]:.9f}", "nan", 1)
    (tmp_path / "logcurve_held.txt").write_text(text)
    (tmp_path / "logcurve_history.txt").write_text((CASES / "logcurve_history.txt").read_text())
    with pytest.raises(measure.MeasureError):
        logcurve.figures(tmp_path)


def test_missing_file_exits_non_zero(tmp_path, monkeypatch, capsys):
    write_held(tmp_path, held_case())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logcurve.main() == 1
    assert "logcurve_history.txt" in capsys.readouterr().err


def test_complete_run_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_held(tmp_path, held_case())
    (tmp_path / "logcurve_history.txt").write_text((CASES / "logcurve_history.txt").read_text())
    (tmp_path / "logcurve_sag.txt").write_text("k out_early\n2 0\n16 0\n32 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logcurve.main() == 0
    printed = measure.read_figures(capsys.readouterr().out + "end of run\n",
                                   ["dev_pct", "swing_mv", "min_step_mv", "dev_early_pct",
                                    "ped_1_mv", "ped_16_mv", "ped_32_mv", "history_mv",
                                    "step_sag_mv"])
    assert printed["swing_mv"] == pytest.approx(45 * math.log(64.5 / 2.5), rel=1e-3)
    assert np.isfinite(list(printed.values())).all()


def sag_rows(early):
    return [[str(step), f"{value:.9f}"] for step, value in early.items()]


def test_sag_picks_the_largest_fall_in_both_orders():
    late = np.linspace(0.7, 0.8, logcurve.STEPS)
    early = {2: late[1] + 0.2e-3, 16: late[15] + 0.5e-3, 32: late[31] - 1e-3}
    assert logcurve.sag_figure(sag_rows(early), late) == pytest.approx(0.5, abs=1e-6)
    early = {2: late[1] + 0.5e-3, 16: late[15] + 0.2e-3, 32: late[31] - 1e-3}
    assert logcurve.sag_figure(sag_rows(early), late) == pytest.approx(0.5, abs=1e-6)


def test_sag_is_zero_when_every_step_still_rises():
    late = np.linspace(0.7, 0.8, logcurve.STEPS)
    early = {2: late[1] - 1e-3, 16: late[15] - 2e-3, 32: late[31] - 1e-4}
    assert logcurve.sag_figure(sag_rows(early), late) == 0.0


def test_sag_missing_step_fails():
    late = np.linspace(0.7, 0.8, logcurve.STEPS)
    with pytest.raises(measure.MeasureError):
        logcurve.sag_figure(sag_rows({2: 0.7, 16: 0.75}), late)
    with pytest.raises(measure.MeasureError):
        logcurve.sag_figure([["2", "0.7"], ["16", "0.75"], ["32", "0.8x"]], late)
