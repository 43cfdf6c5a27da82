import json

import numpy as np
import pytest

from tac import model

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
