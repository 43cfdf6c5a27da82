import json

import numpy as np
import pytest

from tac import model, model_bench

CASES = "tests/cases"


@pytest.fixture(scope="module")
def decoder():
    transfer = model.Transfer(model.load_parameters(f"{CASES}/model_params.json"))
    return model.Decoder.from_transfer(transfer)


def test_log_law_slope_comes_back():
    current = np.logspace(-7, -4, 40)
    volts = 0.4 + 0.085 * np.log10(current / 1e-7)
    law = model.LogLaw(current, volts)
    for point in (2e-7, 3e-6, 5e-5):
        assert law.slope_per_decade(point) == pytest.approx(0.085, rel=1e-6)
    assert law.current(law.gate(1e-6)) == pytest.approx(1e-6, rel=1e-9)


def test_code_to_range_and_back(decoder):
    for code in sorted(decoder.spans):
        assert decoder.code(decoder.distance(code)) == code


@pytest.mark.parametrize("distance", [0.6, 1.0, 3.0, 9.0, 20.0, 100.0])
def test_twice_the_distance_is_not_half(decoder, distance):
    near = decoder.code(distance)
    far = decoder.code(2 * distance)
    assert far > near
    decoded = decoder.distance(far)
    assert abs(decoded - 2 * distance) <= decoder.resolution(2 * distance)
    assert decoded > 1.5 * distance


def test_resolution_at_one_metre_is_a_code_wide(decoder):
    width = decoder.resolution(1.0)
    assert 0 < width < 1.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "floor_a": 5.2e-07,')
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("cap_f"),
    lambda p: p.update(floor_a="0.5u"),
    lambda p: p.update(unit_a=p["unit_a"][:31]),
    lambda p: p.update(law_log_v=p["law_log_v"][:-1]),
    lambda p: p.update(cap_f=float("nan")),
])
def test_broken_parameter_fails(tmp_path, change):
    parameters = json.loads(open(f"{CASES}/model_params.json").read())
    change(parameters)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_noise_is_taken_apart_at_log_end():
    transfer = model.Transfer(model.load_parameters(f"{CASES}/model_params.json"))
    log, linear = transfer.noise([10e-9, 500e-9])
    assert log == pytest.approx(transfer.p["noise_log_v"])
    assert linear == pytest.approx(transfer.p["noise_linear_v"])


class Staircase:
    """Steps that settle exponentially, faster as the ramp current grows, then a straight linear segment."""

    def __init__(self, start=0.75, rise_delay=0.2e-9, linear_slope=0.22e6):
        self.start = start
        self.rise_delay = rise_delay
        self.linear_slope = linear_slope
        steps = np.arange(model.STEPS)
        self.heights = model.ADC_LSB * (1.2 - 0.95 * steps / (model.STEPS - 1))
        self.settling = 1.5e-9 / (1 + steps / 4)
        self.full = start + float(np.sum(self.heights))

    def transfer(self, photons):
        photons = np.asarray(photons, dtype=float)
        out = np.full(photons.shape, self.start)
        for step, (height, settling) in enumerate(zip(self.heights, self.settling)):
            since = photons - step * model.STEP_TIME - self.rise_delay
            out += height * np.where(since > 0, 1 - np.exp(-np.maximum(since, 0) / settling), 0.0)
        linear = photons >= model.LOG_WINDOW
        out[linear] = self.full + self.linear_slope * (photons[linear] - model.LOG_WINDOW)
        return out


def calibrated_pair(transfer):
    return (model.Decoder.from_transfer(transfer),
            model.Decoder.from_calibration(*model.calibration_codes(transfer)))


@pytest.fixture(scope="module")
def staircase_pair():
    return calibrated_pair(Staircase())


@pytest.fixture(scope="module")
def tt_pair():
    return calibrated_pair(model.Transfer(model.load_parameters(f"{CASES}/model_params_tt.json")))


@pytest.mark.parametrize("pair", ["staircase_pair", "tt_pair"])
def test_calibration_gives_the_transfer_back(request, pair):
    true, calibrated = request.getfixturevalue(pair)
    for code, (low, high) in true.spans.items():
        middle = float(model.range_of(0.5 * (low + high)))
        width = true.resolution(middle)
        assert abs(calibrated.distance(code) - true.distance(code)) <= width
        assert abs(calibrated.code(middle) - code) <= 1
    for distance in np.geomspace(0.1, 290, 400):
        assert abs(calibrated.code(distance) - true.code(distance)) <= 1


def test_calibration_codes_come_back_at_their_times(staircase_pair):
    true, calibrated = staircase_pair
    times, codes = model.calibration_codes(Staircase())
    for time, code in zip(times, codes):
        assert calibrated.code(float(model.range_of(time))) == code


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_calibrated_decode_is_within_a_code_width(corner):
    transfer = model.Transfer(model.load_parameters(f"{CASES}/model_params_{corner}.json"))
    rows = model.calibration_error(transfer)
    assert [row[0] for row in rows] == list(model.CAL_DISTANCES)
    for distance, difference, width in rows:
        assert 0 < width and abs(difference) <= width


@pytest.fixture
def points():
    times, codes = model.calibration_codes(Staircase())
    return list(times), list(codes)


def test_calibration_points_pass_the_checks(points):
    stage, linear = model.check_calibration(*points)
    assert stage[0].size == model.STEPS
    assert linear[0].size == len(model.CAL_LINEAR_TIMES)


@pytest.mark.parametrize("change", [
    lambda times, codes: codes.__setitem__(5, codes[6] + 1),
    lambda times, codes: codes.__setitem__(33, codes[32] - 1),
    lambda times, codes: (times.pop(7), codes.pop(7)),
    lambda times, codes: (times.append(times[7]), codes.append(codes[7])),
    lambda times, codes: times.__setitem__(7, times[7] + 0.3e-9),
    lambda times, codes: (times.__delitem__(slice(33, None)), codes.__delitem__(slice(33, None))),
    lambda times, codes: codes.__setitem__(0, -1),
    lambda times, codes: codes.__setitem__(35, 256),
    lambda times, codes: times.__setitem__(35, 2.1e-6),
    lambda times, codes: codes.__setitem__(3, 100.5),
], ids=["stage_order", "linear_order", "missing_stage", "extra_stage", "off_grid",
        "one_linear", "negative_code", "code_past_full", "past_frame", "fractional_code"])
def test_broken_calibration_fails(points, change):
    times, codes = points
    change(times, codes)
    with pytest.raises(model.ModelError):
        model.Decoder.from_calibration(times, codes)


def test_equal_neighbouring_codes_are_legal(points):
    times, codes = points
    assert np.any(np.diff(codes[:model.STEPS]) == 0)
    decoder = model.Decoder.from_calibration(times, codes)
    assert codes[model.STEPS - 1] in decoder.spans


def test_bench_prints_the_calibration_figures(tt_pair):
    transfer = model.Transfer(model.load_parameters(f"{CASES}/model_params_tt.json"))
    found = model_bench.calibration_figures(transfer, tt_pair[0])
    assert len(found) == 3 * len(model.CAL_DISTANCES) + 1
    assert found["cal_width_1m_m"] == pytest.approx(tt_pair[0].resolution(1.0))
    assert found["cal_diff_widths"] == max(found[f"cal_diff_widths_{label}"]
                                           for label in ("0p5m", "1m", "3m", "10m", "30m", "100m"))
    assert found["cal_diff_widths"] <= 1
