#!/usr/bin/env python3
"""Writes build/crossings.toml: the sign-off configuration with the crossings added as corners.

The locked limits are copied with extra [[corner]] entries, and the project's configuration is
copied with its include pointed at that copy, so nothing locked is touched.
"""

import re
import sys
from pathlib import Path

# name, process, VDDA, temperature, passives, VDDD
CROSSINGS = [
    ("ss_hot_low", "ss", 3.0, 85, "bcs", 1.08),
    ("fs_hot_low", "fs", 3.0, 85, "wcs", 1.08),
    ("ff_hot_low", "ff", 3.0, 85, "wcs", 1.08),
    ("ff_cold_high", "ff", 3.6, -20, "wcs", 1.32),
    ("sf_cold_high", "sf", 3.6, -20, "bcs", 1.32),
    ("sf_cold_shift", "sf", 3.6, -20, None, 1.08),
]


def corner_text(name, process, vdda, temp, passives, vddd):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdda}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    lines.append(f"params = {{vddd = {vddd}}}")
    return "\n".join(lines) + "\n"


def main(root="."):
    root = Path(root)
    config = root / "signoff/iceslope.toml"
    text = config.read_text()
    match = re.search(r'^include = "(.+)"$', text, re.M)
    if not match:
        sys.exit(f"{config}: no include line")
    limits = root / match.group(1)
    if not limits.is_file():
        sys.exit(f"{limits}: missing")

    build = root / "build/crossings"
    build.mkdir(parents=True, exist_ok=True)
    limits_copy = build / "iceslope.limits.toml"
    corners = "".join(corner_text(*crossing) for crossing in CROSSINGS)
    body = limits.read_text()
    # corners go ahead of the first [[spec]], beside the locked ones
    head, separator, rest = body.partition("\n[[spec]]")
    if not separator:
        sys.exit(f"{limits}: no [[spec]] table")
    limits_copy.write_text(head + corners + separator + rest)

    scratch = root / "build/crossings.toml"
    scratch.write_text(text.replace(match.group(0), f'include = "{limits_copy.relative_to(root)}"'))
    print(" ".join(name for name, *_ in CROSSINGS))


if __name__ == "__main__":
    main(*sys.argv[1:])
