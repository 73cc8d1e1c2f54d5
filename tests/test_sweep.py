import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sweep  # noqa: E402


def staircase(lsb_pc, offset=4, count=2001, full_scale=20.0, wide=None, skipped=None):
    """(charge, code) of an ideal converter, with one code made twice as wide or one skipped."""
    points = []
    for index in range(count):
        charge = full_scale * index / (count - 1)
        position = charge / lsb_pc
        if wide is not None and position > wide:
            position = max(wide, position - 1)
        code = offset + int(position)
        if skipped is not None and code >= skipped:
            code += 1
        points.append((charge, code))
    return points


def test_ideal_converter():
    result = sweep.linearity(staircase(0.078))
    assert result["lsb_fc"] == pytest.approx(78, rel=1e-3)
    assert result["dnl_lsb"] < 0.13
    assert result["inl_lsb"] < 0.13
    assert result["missing_codes"] == 0


def test_lsb_sees_a_factor_of_two():
    assert sweep.linearity(staircase(0.039))["lsb_fc"] == pytest.approx(39, rel=2e-3)


def test_wide_code_gives_dnl_of_one():
    result = sweep.linearity(staircase(0.078, wide=100))
    assert 0.8 < result["dnl_lsb"] < 1.2
    assert result["missing_codes"] == 0


def test_skipped_code_is_missing():
    result = sweep.linearity(staircase(0.078, skipped=60))
    assert result["missing_codes"] == 1
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.15)


def test_bow_gives_inl():
    points = [(charge, 4 + int(charge / 0.078 + 3.0 * (charge / 10 - 1) ** 2)) for charge, _ in staircase(0.078)]
    assert 1.0 < sweep.linearity(points)["inl_lsb"] < 2.5


def test_falling_codes_fail():
    with pytest.raises(ValueError):
        sweep.linearity([(0.0, 4), (0.1, 6), (0.2, 5), (0.3, 7)])


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        sweep.linearity([])


def test_scratch_configuration_names_the_bench_without_channel(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    sweep.write_config(tmp_path / "sweep.toml")
    with open(tmp_path / "sweep.toml", "rb") as config:
        bench = tomllib.load(config)["bench"][0]
    assert bench["name"] == "sweep_parameters"
    assert bench["command"].endswith("tools/model_bench.py --no-channel")
    assert "frontend" in bench["cell"]
