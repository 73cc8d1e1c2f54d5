#!/usr/bin/env python3
"""Power bench: the channel's supply currents with the controller's power-down leakage added."""
import os
import subprocess
import sys
from pathlib import Path

from model_bench import finish, ngspice, pick, write_deck, write_spiceinit

CHANNEL_DECK = "benches/power.sp"
CONTROLLER_DECK = "benches/power_controller.sp"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder)

    # The controller runs as d_cosim in the channel's window, which draws no supply current, so its
    # kit-cell netlist is held in power-down in a run of its own and its current is added.
    controller = pick(finish(*ngspice(write_deck("controller", CONTROLLER_DECK, folder, header, netlist), folder)),
                      ["pd_controller_na", "vddc_pd_v"], "controller run")
    channel = pick(finish(*ngspice(write_deck("channel", CHANNEL_DECK, folder, header, netlist), folder)),
                   ["pd_vdda", "pd_vddd", "pd_ibias", "pd_channel_ua", "active_current_ma", "first_ready_us"],
                   "channel run")

    for name, value in {**controller, **channel}.items():
        print(f"{name} = {value:.6g}")
    print(f"pd_current_ua = {channel['pd_channel_ua'] + controller['pd_controller_na'] * 1e-3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"power_bench.py: {error}")
