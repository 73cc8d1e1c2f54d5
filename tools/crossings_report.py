#!/usr/bin/env python3
# Writes doc/crossings.md from the logs that `make crossings` leaves in build/crossings/logs.
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

BENCHES = ["ac", "noise", "loop_ccii", "loop_peak", "loop_null", "null_hold", "null_wake", "wake", "bias_op", "frontend_op", "peak_lag",
           "rundown_current", "comparator_delay", "shifters", "channel", "inject"]

INTRO = """# Crossings

The crossings are corners outside the three of the specification, where process, supply,
temperature and the passives pull against each other. `make crossings` writes a scratch
configuration (build/crossings.toml) from the locked corners and these crossings, and runs each
block's short benches there with `signoff sim`, and the channel and inject benches once at
Cd 40 pF. The front end is the extracted layout in every run. This file is written by
`tools/crossings_report.py` from the logs of the run of {date}, and lists every figure that
the benches printed and every row verdict, failures too. A line that ends "and N more" was
shortened by `signoff sim`; the run folders hold the rest.

| Crossing | Process | VDDA | Temperature | Passives | VDDD |
|---|---|---|---|---|---|
| ss_hot_low | ss | 3.0 V | 85 C | bcs | 1.08 V |
| fs_hot_low | fs | 3.0 V | 85 C | wcs | 1.08 V |
| ff_hot_low | ff | 3.0 V | 85 C | wcs | 1.08 V |
| ff_cold_high | ff | 3.6 V | -20 C | wcs | 1.32 V |
| sf_cold_high | sf | 3.6 V | -20 C | bcs | 1.32 V |
| sf_cold_shift | sf | 3.6 V | -20 C | typical | 1.08 V |
"""


def main(logs="build/crossings/logs", out="doc/crossings.md", note=""):
    logs = Path(logs)
    if not logs.is_dir():
        sys.exit(f"{logs}: no crossing logs, run make crossings first")
    stamp = datetime.fromtimestamp(max(p.stat().st_mtime for p in logs.glob("*.log")), timezone.utc)
    parts = [INTRO.format(date=stamp.strftime("%Y-%m-%d"))]
    if note:
        parts.append(note + "\n")
    for bench in BENCHES:
        log = logs / f"{bench}.log"
        if not log.is_file():
            parts.append(f"\n## {bench}\n\nNot run: the crossing run ended before this bench.")
            continue
        figures, rows = [], []
        for line in log.read_text().splitlines():
            if re.match(rf"^{bench} \S+( \S+=\S+)?:", line):
                figures.append(line)
            elif line.startswith("row "):
                rows.append(line)
        when = datetime.fromtimestamp(log.stat().st_mtime, timezone.utc).strftime("%H:%M UTC")
        parts.append(f"\n## {bench}\n")
        if not figures:
            parts.append(f"No figures: the run, last written at {when}, was stopped before it ended.")
            continue
        parts.append(f"Log last written at {when}.\n")
        parts += [f"- `{line}`" for line in figures]
        if rows:
            parts.append("")
            parts += [f"- {line}" for line in rows]
    Path(out).write_text("\n".join(parts) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
