import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/extracted_caps.spice"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools/node_caps.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_sums_both_ends_of_each_wire_capacitor():
    done = run(CASE, "A", "OUT")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "| extracted_caps | A 4.0, OUT 12.5 |"


def test_order_follows_the_arguments():
    done = run(CASE, "OUT", "A")
    assert done.stdout.strip() == "| extracted_caps | OUT 12.5, A 4.0 |"


def test_device_capacitors_are_not_wiring():
    done = run(CASE, "B")
    assert done.returncode != 0
    assert "no wiring capacitance on B" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none.spice", "A")
    assert done.returncode != 0


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x A\nCw0 A VSS 1.5f.e\n.ends\n")
    done = run(bad, "A")
    assert done.returncode != 0
    assert "unreadable value" in done.stderr


def test_not_a_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("Cw0 A VSS 1e-15\n")
    assert run(bad, "A").returncode != 0
