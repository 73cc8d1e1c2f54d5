import math
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "margin_two_pole.sp"


def expected_margin(gain=1000.0, pole1=1e3, pole2=2e6):
    low, high = pole1, 1e10
    for _ in range(200):
        frequency = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))
        low, high = (frequency, high) if magnitude > 1 else (low, frequency)
    return 180 - math.degrees(math.atan(frequency / pole1) + math.atan(frequency / pole2))


def run(deck_text, tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text(deck_text.replace("../../benches/", str(CASES.parents[1] / "benches") + "/"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = dict(re.findall(r"^(pm_\w+) = (\S+)", result.stdout, re.M))
    return result, {name: float(value) for name, value in values.items()}


def test_margin_reads_the_same_from_zero_and_shifted(tmp_path):
    result, values = run(DECK.read_text(), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["pm_plain"] == pytest.approx(expected_margin(), abs=0.2)
    assert values["pm_shifted"] == pytest.approx(expected_margin(), abs=0.2)


def test_margin_of_a_slower_second_pole(tmp_path):
    # 200 kHz for the second pole leaves about 22 degrees, so a margin that ignores the pole fails
    text = DECK.read_text().replace("79.5775p", "795.775p")
    result, values = run(text, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert expected_margin(pole2=2e5) < 30
    assert values["pm_plain"] == pytest.approx(expected_margin(pole2=2e5), abs=0.3)
    assert values["pm_shifted"] == pytest.approx(values["pm_plain"], abs=1e-6)


def test_loop_without_crossover_gives_no_margin(tmp_path):
    # loop gain of 0.5 at DC never reaches 0 dB, so no margin may be printed
    result, values = run(DECK.read_text().replace("g1 0 mid in 0 1m", "g1 0 mid in 0 0.5n"), tmp_path)
    assert "pm_plain" not in values and "pm_shifted" not in values
