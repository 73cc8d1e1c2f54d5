"""The power bench names its kit cells by hand, so they must follow the synthesised controller."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/ctrl/iceslope_ctrl.spice"


def test_power_bench_lists_every_kit_cell_of_the_controller():
    # make test builds the netlist first; a missing netlist is a failure, not a skip.
    assert NETLIST.is_file(), f"{NETLIST} missing: run make build"
    used = set(re.findall(r"\bsg13g2_\w+", NETLIST.read_text()))
    assert used, "no kit cell in the synthesised controller"
    config = tomllib.loads((ROOT / "signoff/iceslope.toml").read_text())
    power = next(bench for bench in config["bench"] if bench["name"] == "power")
    missing = sorted(used - set(power["cell"]))
    assert not missing, f"power bench lacks {missing}"
