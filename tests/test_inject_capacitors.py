import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def drawn_sides(cell, nets):
    sides = Counter()
    for line in cell.read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 4 or fields[3] != "cap_cmim" or set(fields[1:3]) != nets:
            continue
        size = dict(field.split("=") for field in fields[4:])
        assert size["w"] == size["l"], line
        sides[float(size["w"].rstrip("u"))] += 1
    return sides


def bench_sides(deck, name):
    line = next(l for l in deck.read_text().splitlines() if l.startswith(f".param {name}="))
    expression = line.split("=", 1)[1].strip("{} ")
    sides = Counter()
    for term in expression.split("+"):
        match = re.fullmatch(r"\s*(?:(\d+)\*)?cmim\(([\d.]+)\)\s*", term)
        assert match, f"unparsed term {term!r} in {line!r}"
        sides[float(match[2])] += int(match[1] or 1)
    return sides


def test_bench_takes_every_drawn_injection_capacitor():
    cell = drawn_sides(ROOT / "cells/frontend.cir", {"INJMID", "INJ"})
    assert cell
    assert bench_sides(ROOT / "benches/inject.sp", "cinj") == cell


def test_bench_takes_the_drawn_feedback_capacitor():
    cell = drawn_sides(ROOT / "cells/frontend.cir", {"Z", "VREF"})
    assert sum(cell.values()) == 20
    assert bench_sides(ROOT / "benches/inject.sp", "cf") == cell


def test_garbled_term_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param cinj={2*cmim(25.77) + 2p}\n")
    try:
        bench_sides(deck, "cinj")
    except AssertionError:
        return
    raise AssertionError("a term other than cmim(side) was taken")
