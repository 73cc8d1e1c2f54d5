import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def convert(tmp_path, netlist, rtl=CASES / "tie_bus.sv"):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools/verilog_spice.py"), str(netlist), str(rtl), str(KIT), str(out)],
                          capture_output=True, text=True)
    return done, out


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_ports_in_rtl_order_and_kit_pin_order(tmp_path):
    done, out = convert(tmp_path, CASES / "tie_bus.v")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert ".subckt tie_bus A B[1] B[0] CLK Q R[1] R[0] VDDD VSS" in text
    cells = instances(text)
    assert cells["x_1_"] == ["_0_", "A", "B[1]", "VDDD", "VSS", "sg13g2_nand2_1"]
    assert cells["xheld_0___DFF_PN0_"] == ["R[0]", "CLK", "_0_", "B[0]", "VDDD", "VSS", "sg13g2_dfrbpq_1"]
    assert cells["x_2_"] == ["R[1]", "VDDD", "VSS", "sg13g2_tiehi"]


def test_constant_and_open_output(tmp_path):
    done, out = convert(tmp_path, CASES / "tie_bus.v")
    assert done.returncode == 0, done.stderr
    nodes = instances(out.read_text())["x_3_"]
    assert nodes[0] == "Q" and nodes[1].startswith("open_") and nodes[4] == "VDDD"


def test_port_list_must_match_the_rtl(tmp_path):
    rtl = tmp_path / "short.sv"
    rtl.write_text((CASES / "tie_bus.sv").read_text().replace("logic [1:0] R", "logic [2:0] R"))
    done, _ = convert(tmp_path, CASES / "tie_bus.v", rtl)
    assert done.returncode != 0 and "ports differ" in done.stderr


@pytest.mark.parametrize("edit, message", [
    (("sg13g2_nand2_1", "nokit_nand2"), "not in the kit"),
    ((".B(B[1]),", ""), "input B of sg13g2_nand2_1 is not connected"),
])
def test_unknown_cell_or_open_input_fails(tmp_path, edit, message):
    netlist = tmp_path / "bad.v"
    netlist.write_text((CASES / "tie_bus.v").read_text().replace(*edit))
    done, _ = convert(tmp_path, netlist)
    assert done.returncode != 0 and message in done.stderr
