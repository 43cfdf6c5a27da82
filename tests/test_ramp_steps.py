import math

import pytest

from tac import measure, ramp_steps


def write_held(folder, held, end=True):
    lines = ["k t_photon out"]
    for step, value in enumerate(held, start=1):
        lines.append(f"{step} {2.7e-9 + 2e-9 * (step - 1):.4e} {value:.9f}")
    if end:
        lines.append("end of run")
    (folder / "ramp_steps_held.txt").write_text("\n".join(lines) + "\n")


def log_curve():
    # out = 0.60 + 0.045 ln((t + 0.5 ns) / 1 ns) at t = 2k ns
    return [0.60 + 0.045 * math.log(2 * step + 0.5) for step in range(1, 33)]


def test_smallest_step_is_the_last(tmp_path):
    write_held(tmp_path, log_curve())
    result = ramp_steps.figures(tmp_path)
    assert result["min_step_mv"] == pytest.approx(45 * math.log(64.5 / 62.5), rel=1e-6)


def test_falling_step_gives_a_negative_figure(tmp_path):
    held = log_curve()
    held[9] = held[8] - 0.002
    write_held(tmp_path, held)
    assert ramp_steps.figures(tmp_path)["min_step_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    write_held(tmp_path, log_curve()[:20], end=False)
    with pytest.raises(measure.MeasureError):
        ramp_steps.figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp_steps.main() == 1
    assert "min_step_mv" not in capsys.readouterr().out


def test_missing_step_fails_even_with_the_end_marker(tmp_path):
    held = log_curve()
    write_held(tmp_path, held[:31])
    with pytest.raises(measure.MeasureError):
        ramp_steps.figures(tmp_path)
