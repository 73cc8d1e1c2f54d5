import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import collection  # noqa: E402

CHARGES = [1.0, 4.4, 7.8, 11.2, 14.6, 18.0]

BENCH_LOG = """
charge_pc           =  7.800000e+00
long_ns             =  1.000000e+03
short_ns            =  5.000000e+01
ready_long          =  6.923450e-06
ready_short         =  1.410000e-05
code_long           =  7.100000e+01
code_short          =  1.240000e+02
overflow_long       =  0.000000e+00
overflow_short      =  0.000000e+00
"""


def windows(codes, overflow_from=None):
    return [(charge, code, True, overflow_from is not None and charge >= overflow_from)
            for charge, code in zip(CHARGES, codes)]


# SHAPING
def test_short_pulse_peaks_at_q_over_cf():
    assert collection.shaped_peak(0.01, 676) == pytest.approx(1.0, abs=1e-4)


def test_shaping_of_the_400ns_pulse():
    # Rf Cf of 676 ns, as the model's tt parameters give
    assert collection.shaped_peak(400, 676) == pytest.approx(0.754, abs=1e-3)


def test_shaping_falls_with_width():
    peaks = [collection.shaped_peak(width, 676) for width in collection.WIDTHS_NS]
    assert all(later < earlier for earlier, later in zip(peaks, peaks[1:]))


# GAIN POINTS
def test_gain_point_of_a_known_line():
    codes = [4 + round(charge * 1e3 / 80.0) for charge in CHARGES]
    lsb, by_charge = collection.gain_point(windows(codes), CHARGES)
    assert lsb == pytest.approx(80.0, rel=0.01)
    assert by_charge[7.8] == codes[2]


def test_gain_point_leaves_out_overflow():
    codes = [4 + round(charge * 1e3 / 65.0) for charge in CHARGES[:-1]] + [255]
    lsb, _ = collection.gain_point(windows(codes, overflow_from=18.0), CHARGES)
    assert lsb == pytest.approx(65.0, rel=0.01)


def test_gain_point_needs_three_windows_in_range():
    with pytest.raises(ValueError):
        collection.gain_point(windows([19, 71, 255, 255, 255, 255], overflow_from=7.8), CHARGES)


def test_gain_point_needs_ready():
    found = windows([16, 58, 101, 143, 185, 227])
    found[3] = (11.2, 143, False, False)
    with pytest.raises(ValueError):
        collection.gain_point(found, CHARGES)


# TRANSISTOR WINDOWS
def test_bench_log_is_read():
    found = collection.read_bench(BENCH_LOG)
    assert found == {"long": (1000, 71, False), "short": (50, 124, False)}


def test_bench_log_without_a_code_fails():
    with pytest.raises(ValueError):
        collection.read_bench(BENCH_LOG.replace("code_short", "other"))


def test_bench_log_of_another_charge_fails():
    with pytest.raises(ValueError):
        collection.read_bench(BENCH_LOG.replace("7.800000e+00", "9.000000e+00"))


def test_bench_log_of_another_width_fails():
    with pytest.raises(ValueError):
        collection.read_bench(BENCH_LOG.replace("5.000000e+01", "1.000000e+02"))


def test_code_errors_keep_their_sign():
    found = collection.read_bench(BENCH_LOG)
    assert collection.code_errors(found, {1000: 72, 50: 123}) == {"long": -1, "short": 1}


def test_table_gives_gain_against_400ns(tmp_path):
    curve = [(50, 65.0, {7.8: 123}), (400, 80.0, {7.8: 101}), (1000, 115.0, {7.8: 71})]
    collection.write_table(curve, tmp_path / "gain.csv")
    rows = (tmp_path / "gain.csv").read_text().splitlines()
    assert rows[0] == "width_ns,lsb_fc,gain_vs_400ns,code_7.8pc"
    assert rows[2] == "400,80.00,1.0000,101"
    assert rows[1].startswith("50,65.00,1.2308,")


def test_model_time_constant_from_its_source():
    assert collection.model_bench_tau_ns() == pytest.approx(32.82e3 * 20.96e-12 * 1e9, rel=1e-6)
