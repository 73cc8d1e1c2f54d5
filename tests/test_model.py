import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/iceslope_channel.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

# Rf so large that Z holds Q/Cf, no lags, offsets or delay, and 5 mV of rundown per 20 ns clock
IDEAL = ["+conveyor_gain=1", "+conveyor_lag=1e-12", "+rf=1e12", "+cf=20e-12", "+z_rest=0", "+arm_offset=0",
         "+peak_offset=0", "+peak_lag=1e-12", "+chold=10e-12", "+i_rundown=2.5e-6", "+pedestal=1e-6",
         "+cmp_delay=0"]


def compile_and_run(tmp_path, sources, top, args):
    compiled = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(compiled)] + [str(path) for path in sources], check=True)
    return subprocess.run(["vvp", "-n", str(compiled)] + args, capture_output=True, text=True, check=True).stdout


def test_codes_of_an_ideal_channel(tmp_path):
    charges = tmp_path / "charges.txt"
    charges.write_text("10.0\n2.5\n")
    sources = [ROOT / "rtl/iceslope_ctrl.sv", MODEL, ROOT / "benches/model/channel_model.sv"]
    text = compile_and_run(tmp_path, sources, "channel_model", [f"+charges={charges}"] + IDEAL)
    codes = [int(code) for code in re.findall(r"code (\d+) ready 1 overflow 0", text)]
    # 0.5 V and 0.125 V held, at 5 mV a clock
    assert len(codes) == 2
    assert abs(codes[0] - 100) <= 1
    assert abs(codes[1] - 25) <= 1


def test_no_charges_file_fails(tmp_path):
    sources = [ROOT / "rtl/iceslope_ctrl.sv", MODEL, ROOT / "benches/model/channel_model.sv"]
    with pytest.raises(subprocess.CalledProcessError):
        compile_and_run(tmp_path, sources, "channel_model", [f"+charges={tmp_path / 'none.txt'}"] + IDEAL)



@pytest.mark.parametrize("width_ns", [50, 1000])
def test_ideal_channel_holds_q_over_cf_for_any_pulse_length(tmp_path, width_ns):
    charges = tmp_path / "charges.txt"
    charges.write_text("10.0\n")
    sources = [ROOT / "rtl/iceslope_ctrl.sv", MODEL, ROOT / "benches/model/channel_model.sv"]
    text = compile_and_run(tmp_path, sources, "channel_model",
                           [f"+charges={charges}", f"+width_ns={width_ns}"] + IDEAL)
    codes = [int(code) for code in re.findall(r"code (\d+) ready 1 overflow 0", text)]
    assert len(codes) == 1
    assert abs(codes[0] - 100) <= 1


def test_pulse_longer_than_track_fails(tmp_path):
    charges = tmp_path / "charges.txt"
    charges.write_text("10.0\n")
    sources = [ROOT / "rtl/iceslope_ctrl.sv", MODEL, ROOT / "benches/model/channel_model.sv"]
    with pytest.raises(subprocess.CalledProcessError):
        compile_and_run(tmp_path, sources, "channel_model", [f"+charges={charges}", "+width_ns=1500"] + IDEAL)

WINDOW_BENCH = """
`timescale 1ns / 1ps
module window_bench;
  real i_det = 0.0, v_inj = 0.5;
  logic pd = 1, test = 0, xclamp_n = 0, zreset_n = 0, hreset_n = 0, rfopen = 0, arm = 0, hold = 0, rundown = 0;
  logic cmp;
  iceslope_channel channel (.i_det(i_det), .v_inj(v_inj), .PD(pd), .TEST(test), .XCLAMP_N(xclamp_n),
      .ZRESET_N(zreset_n), .HRESET_N(hreset_n), .RFOPEN(rfopen), .ARM(arm), .HOLD(hold), .RUNDOWN(rundown),
      .CMP(cmp));
  initial begin
    #100 $display("pd cmp %0d", cmp);
    pd = 0;
    #5 $display("release cmp %0d", cmp);
    #50 $display("awake cmp %0d", cmp);
    test = $test$plusargs("test");
    zreset_n = 1; hreset_n = 1; rfopen = 1;
    #500 v_inj = -0.5;
    #1500 $display("z %.6f hold %.6f", channel.v_z, channel.v_hold);
    $finish;
  end
endmodule
"""


def run_window(tmp_path, args):
    bench = tmp_path / "window_bench.sv"
    bench.write_text(WINDOW_BENCH)
    return compile_and_run(tmp_path, [MODEL, bench], "window_bench",
                           args + ["+conveyor_gain=1", "+rf=32.8e3", "+cf=20e-12", "+c_inj=2e-12",
                                   "+r_inj=50e3", "+z_rest=0", "+peak_offset=0", "+cmp_delay=30e-9",
                                   "+pedestal=9e-3"])


def test_test_window_injects_cinj_over_cf(tmp_path):
    text = run_window(tmp_path, ["+test"])
    z, held = (float(value) for value in re.search(r"z (\S+) hold (\S+)", text).groups())
    # 1 V falling through 2 pF onto 20 pF with Rf open
    assert z == pytest.approx(0.100, rel=0.005)
    assert held == pytest.approx(0.100, rel=0.01)


def test_no_injection_outside_test(tmp_path):
    text = run_window(tmp_path, [])
    z = float(re.search(r"z (\S+) hold", text).group(1))
    assert abs(z) < 1e-6


def test_cmp_low_in_pd_and_late_after_release(tmp_path):
    text = run_window(tmp_path, [])
    assert "pd cmp 0" in text
    assert "release cmp 0" in text
    assert "awake cmp 1" in text
