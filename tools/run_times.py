#!/usr/bin/env python3
"""Prints the wall time of every run of a sign-off, from the file times its run folders keep.

    python3 tools/run_times.py [build/signoff/iceslope] [signoff/iceslope.toml]

A run's folder is written when the run starts (its deck, or the command's files) and its logs
when it ends, so the span of the folder's file times is the run's wall time. The table gives,
for each bench, its runs, the longest, the sum, and the bench's limit from the configuration
(30 minutes unless it sets minutes), so a run over half its limit shows.
"""
import sys
import tomllib
from pathlib import Path

DEFAULT_MINUTES = 30


def run_span(folder):
    # lstat: a run folder holds links to the built controller, whose times are the build's.
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() or path.is_symlink()]
    return (max(times) - min(times)) / 60 if times else None


def limits(config):
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in benches}


def main(signoff_dir="build/signoff/iceslope", config="signoff/iceslope.toml"):
    spec = Path(signoff_dir) / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec}: no run folders")
    minutes = limits(config)
    print("| Bench | Runs | Longest run (min) | Sum (min) | Limit (min) | Longest over half the limit |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        spans = [run_span(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not spans or None in spans:
            sys.exit(f"{bench}: a run folder without files")
        limit = minutes.get(bench.name)
        if limit is None:
            sys.exit(f"{bench.name}: not a bench of {config}")
        total += sum(spans)
        over = "yes" if max(spans) > limit / 2 else "no"
        print(f"| {bench.name} | {len(spans)} | {max(spans):.1f} | {sum(spans):.1f} | {limit} | {over} |")
    print(f"\nRun minutes in all: {total:.0f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
