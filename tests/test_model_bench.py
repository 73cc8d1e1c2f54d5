import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402

CHARGES = model_bench.CHARGES_PC


def test_lsb_of_a_known_line():
    codes = [3 + charge * 1e3 / 78.125 for charge in CHARGES]
    assert model_bench.lsb_fc(CHARGES, codes) == pytest.approx(78.125, rel=1e-9)


def test_lsb_sees_a_factor_of_two():
    codes = [3 + charge * 1e3 / 39.0625 for charge in CHARGES]
    assert model_bench.lsb_fc(CHARGES, codes) == pytest.approx(39.0625, rel=1e-9)


def test_falling_codes_fail():
    with pytest.raises(ValueError):
        model_bench.lsb_fc(CHARGES, [200, 160, 120, 80, 40, 10])


def test_model_error_is_the_worst_window_in_either_order():
    model = [16, 58, 101, 143, 185, 227]
    assert model_bench.model_error(model, [16, 59, 101, 143, 185, 224]) == 3
    assert model_bench.model_error(model, [13, 58, 101, 143, 186, 227]) == 3
    assert model_bench.model_error([16, 58, 101, 143, 185, 230], model) == 3


def test_model_error_needs_equal_lists():
    with pytest.raises(ValueError):
        model_bench.model_error([16, 58], [16, 58, 101])
    with pytest.raises(ValueError):
        model_bench.model_error([], [])


def test_values_and_missing_or_garbled_ones():
    text = "rf_kohm = 32.82\nchold_pf =   failed\ncf_pf = nan\npeak_lag_ns = 2.9e+00 \n"
    values = model_bench.read_values(text)
    assert values["rf_kohm"] == 32.82
    assert values["peak_lag_ns"] == 2.9
    assert "chold_pf" not in values
    with pytest.raises(ValueError, match="chold_pf"):
        model_bench.pick(values, ["rf_kohm", "chold_pf"], "test")
    values["cf_pf"] = math.nan
    with pytest.raises(ValueError, match="cf_pf"):
        model_bench.pick(values, ["cf_pf"], "test")


def test_plusargs_are_in_si_units():
    parameters = {name: 1.0 for name, _, _ in model_bench.PARAMETERS}
    parameters["rf_kohm"] = 32.8
    parameters["chold_pf"] = 6.83
    args = model_bench.plusargs(parameters)
    assert "+rf=32800" in args
    assert "+chold=6.83e-12" in args
    assert len(args) == len(model_bench.PARAMETERS)


def test_windows_read_and_garbled_line_fails():
    text = "window 1 charge_pc 1.000000 code 16 ready 1 overflow 0\nwindow 2 charge_pc 18.000000 code 255 ready 1 overflow 1\n"
    assert model_bench.read_windows(text) == [(1.0, 16, True, False), (18.0, 255, True, True)]
    with pytest.raises(ValueError):
        model_bench.read_windows("window 3 charge_pc 4.4 code x ready 1 overflow 0\n")


def test_flatten_inlines_relative_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "part.inc").write_text("rpart a b 1k\n.include ../leaf.inc\n")
    (tmp_path / "leaf.inc").write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (tmp_path / "deck.sp").write_text("title\n.include sub/part.inc\n.include /abs/models.lib\n.end\n")
    text = model_bench.flatten(tmp_path / "deck.sp", root=Path("/project"))
    assert text.splitlines() == ["title", "rpart a b 1k", '.model m d_cosim sim_args=["/project/build/x.vvp"]',
                                 ".include /abs/models.lib", ".end"]


def test_flatten_of_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.inc\n.end\n")
    with pytest.raises(OSError):
        model_bench.flatten(tmp_path / "deck.sp")


def test_an_average_measure_is_read_without_its_interval():
    text = "pd_vdda             =  1.307936e-09 from=  2.000000e-06 to=  2.991040e-06\n"
    text += "pd_channel_ua       =  1.36364e-03\n"
    values = model_bench.read_values(text)
    assert values == {"pd_vdda": pytest.approx(1.307936e-09), "pd_channel_ua": pytest.approx(1.36364e-03)}


def test_a_failed_measure_gives_no_value():
    values = model_bench.read_values("pd_vdda = failed\n")
    assert values == {}
