#!/usr/bin/env python3
# Writes the electrical table of doc/datasheet.md from the spec/values.csv of a signoff run.
# Usage: datasheet_table.py RUN_NAME VALUES.CSV [VALUES.CSV ...]
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- electrical table: written by tools/datasheet_table.py -->"
END = "<!-- end of electrical table -->"
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "flow layout", "rules": "layout", "power": "extracted", "model_parameters": "model"}


def includes_of(data):
    include = data.get("include", [])
    return [include] if isinstance(include, str) else include


def rows_of(config):
    data = tomllib.loads(Path(config).read_text())
    rows = [row for include in includes_of(data) for row in rows_of(include)]
    return rows + list(data.get("spec", []))


def drawn_cells(config):
    """The cells of a configuration that are simulated from their layout."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    cells = set(library.get("cells", [])) if library.get("layout") else set()
    return cells | {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}


def benches_of(config):
    data = tomllib.loads(Path(config).read_text())
    benches = {}
    for include in includes_of(data):
        benches.update(benches_of(include))
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return benches


def deck_text(path, seen=None):
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return ""
    seen.add(path)
    text = path.read_text()
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        text += deck_text(path.parent / include, seen)
    return text


def instanced(text):
    """Subcircuit names of the X instances of a deck, continuation lines joined."""
    names = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1].lower())
    return names


def source(bench, benches, drawn):
    entry = benches.get(bench)
    if entry is None:
        return "?"
    if "command" in entry:
        return COMMAND_SOURCES.get(bench, "schematic")
    used = instanced(deck_text(entry["deck"]))
    if used & drawn or (drawn and "iceslope_afe" in used):
        return "extracted"
    return "schematic"


def number(value):
    if abs(value) < 1e-9:
        return "0"
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def span(values):
    if not values:
        return ""
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def table(run, csv_files):
    values = {}
    missing = []
    for csv_file in csv_files:
        config = Path("signoff") / (Path(csv_file).parent.parent.name + ".toml")
        benches = benches_of(config)
        drawn = drawn_cells(config)
        # rows of a block's own configuration are named with the block
        label = "" if config.stem == "iceslope" else f" ({config.stem})"
        specs = {row["name"]: row for row in rows_of(config)}
        with open(csv_file) as handle:
            measured = {record["row"] for record in csv.DictReader(handle)}
        missing += [(row, config.stem) for name, row in specs.items() if name not in measured]
        with open(csv_file) as handle:
            for record in csv.DictReader(handle):
                spec = specs[record["row"]]
                bench = spec["figure"].split(".")[0]
                where = record["where"].split()
                entry = values.setdefault(record["row"] + label, {"spec": spec, "unit": record["unit"],
                                                          "source": source(bench, benches, drawn),
                                                          "corners": {}, "samples": []})
                if len(where) > 1 and where[1] == "sample":
                    entry["samples"].append(float(record["value"]))
                else:
                    entry["corners"].setdefault(where[0], []).append(float(record["value"]))
    lines = [BEGIN, "",
             f"Figures from {run}. Where a corner gives several figures (Cd 2 and 40 pF), their range is shown.", "",
             "| Row | Name | Limit | Unit | tt | ss_cold | ff_hot | Min | Max | Mismatch samples | Source |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in values.items():
        every = [value for corner in entry["corners"].values() for value in corner] + entry["samples"]
        cells = [span(entry["corners"].get(corner, [])) for corner in CORNERS]
        samples = f"{span(entry['samples'])} ({len(entry['samples'])})" if entry["samples"] else ""
        lines.append(f"| {entry['spec']['about']} | {name} | {limit(entry['spec'])} | {entry['unit']} | " + " | ".join(cells)
                     + f" | {number(min(every))} | {number(max(every))} | {samples} | {entry['source']} |")
    for row, config in missing:
        lines.append(f"| {row['about']} | {row['name']} | {limit(row)} | {row.get('unit', '')} | | | | | | | "
                     f"not measured in {config} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: datasheet_table.py RUN_NAME VALUES.CSV [VALUES.CSV ...]")
    sheet = Path("doc/datasheet.md")
    text = sheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{sheet} has no electrical table markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    sheet.write_text(head + table(sys.argv[1], sys.argv[2:]) + tail)


if __name__ == "__main__":
    main()
