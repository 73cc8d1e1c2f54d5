import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_run(folder, start, end, link_time=None):
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))
    if link_time is not None:
        target = folder.parent / "built.vvp"
        target.write_text("")
        os.utime(target, (link_time, link_time))
        (folder / "cosim1").symlink_to(target)
        os.utime(folder / "cosim1", (start, start), follow_symlinks=False)


def run(tmp_path, config_text):
    config = tmp_path / "bench.toml"
    config.write_text(config_text)
    return subprocess.run([sys.executable, str(ROOT / "tools/run_times.py"), str(tmp_path / "signoff"), str(config)],
                          capture_output=True, text=True)


def test_spans_and_half_limit(tmp_path):
    spec = tmp_path / "signoff/spec"
    make_run(spec / "channel/tt", 1000, 1000 + 9 * 60)
    make_run(spec / "channel/ss_cold", 1000, 1000 + 16 * 60)
    # The link's target is as old as the build; its time must not stretch the run.
    make_run(spec / "inject/tt", 5000, 5000 + 60, link_time=10)
    done = run(tmp_path, '[[bench]]\nname = "channel"\nminutes = 30\n\n[[bench]]\nname = "inject"\nminutes = 15\n')
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "| channel | 2 | 16.0 | 25.0 | 30 | yes |" in lines
    assert "| inject | 1 | 1.0 | 1.0 | 15 | no |" in lines


def test_bench_missing_from_config_fails(tmp_path):
    make_run(tmp_path / "signoff/spec/wake/tt", 0, 60)
    done = run(tmp_path, '[[bench]]\nname = "channel"\n')
    assert done.returncode != 0
    assert "wake" in done.stderr


def test_no_run_folders_fails(tmp_path):
    done = run(tmp_path, "")
    assert done.returncode != 0
