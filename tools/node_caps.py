#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def wire_caps(path):
    """Wiring capacitance on each net of a Magic extraction, summed over its Cw elements, in F."""
    if not path.is_file():
        raise NetlistError(f"no such file: {path}")
    totals = {}
    subckt = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            subckt = True
        if not fields[0].startswith("Cw"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: short capacitor line")
        try:
            value = float(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: unreadable value {fields[3]}") from None
        if value < 0:
            raise NetlistError(f"{path}:{number}: negative capacitance")
        for net in fields[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not subckt:
        raise NetlistError(f"{path}: no subcircuit")
    return totals


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance of named nets in an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    try:
        totals = wire_caps(args.netlist)
    except NetlistError as error:
        sys.exit(f"node_caps: {error}")
    missing = [net for net in args.nets if net.lower() not in totals]
    if missing:
        sys.exit(f"node_caps: {args.netlist}: no wiring capacitance on {', '.join(missing)}")
    cells = [f"{net} {totals[net.lower()] * 1e15:.1f}" for net in args.nets]
    print(f"| {args.netlist.stem} | {', '.join(cells)} |")


if __name__ == "__main__":
    main()
