#!/usr/bin/env python3
"""Channel model against the transistors, with the model's parameters from block runs at the same corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHARGES_PC = [1.0, 4.4, 7.8, 11.2, 14.6, 18.0]
BLOCK_DECKS = ["benches/model/frontend.sp", "benches/model/converter.sp"]
CHANNEL_DECK = "benches/channel.sp"
MODEL_SOURCES = ["rtl/iceslope_ctrl.sv", "model/iceslope_channel.sv", "benches/model/channel_model.sv"]

# printed name, model plusarg, scale to SI
PARAMETERS = [
    ("conveyor_gain", "conveyor_gain", 1.0),
    ("conveyor_lag_ns", "conveyor_lag", 1e-9),
    ("rf_kohm", "rf", 1e3),
    ("cf_pf", "cf", 1e-12),
    ("z_rest_mv", "z_rest", 1e-3),
    ("arm_offset_mv", "arm_offset", 1e-3),
    ("peak_offset_mv", "peak_offset", 1e-3),
    ("peak_lag_ns", "peak_lag", 1e-9),
    ("chold_pf", "chold", 1e-12),
    ("i_rundown_ua", "i_rundown", 1e-6),
    ("pedestal_mv", "pedestal", 1e-3),
    ("cmp_delay_ns", "cmp_delay", 1e-9),
]

# An average measure prints its interval after the value.
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+from=.*)?\s*$")
WINDOW = re.compile(r"^window (\d+) charge_pc (\S+) code (\d+) ready ([01]) overflow ([01])$")


def read_values(text):
    """{name: last value} of the 'name = number' lines."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def pick(values, names, source):
    """The named values, each finite, or a ValueError naming what is missing."""
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ValueError(f"{source}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def plusargs(parameters):
    return [f"+{plusarg}={parameters[name] * scale:.9g}" for name, plusarg, scale in PARAMETERS]


def read_windows(text):
    """[(charge in pC, code, ready, overflow)] from the model bench's window lines."""
    found = []
    for line in text.splitlines():
        match = WINDOW.match(line.strip())
        if match:
            found.append((float(match[2]), int(match[3]), match[4] == "1", match[5] == "1"))
        elif line.startswith("window"):
            raise ValueError(f"unreadable window line: {line.strip()}")
    return found


def lsb_fc(charges_pc, codes):
    """Least-squares LSB in fC of codes against charge."""
    count = len(charges_pc)
    mean_x = sum(charges_pc) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in charges_pc)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(charges_pc, codes)) / spread
    if slope <= 0:
        raise ValueError(f"codes do not rise with charge (slope {slope:.4g} per pC)")
    return 1e3 / slope


def model_error(model_codes, transistor_codes):
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError("model and transistor codes differ in number")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


# DECKS
def flatten(path, root=ROOT):
    """Deck text with project includes inlined, relative to the file that names them."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line.strip(), re.I)
        if match and not match[1].startswith("/"):
            lines += flatten(Path(path).parent / match[1], root).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def write_deck(name, source, folder, header, netlist):
    title, _, body = flatten(ROOT / source).partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models under {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(deck, folder):
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as out:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT), log


def finish(process, log):
    if process.wait() != 0:
        raise RuntimeError(f"ngspice stopped with {process.returncode}, see {log}")
    text = log.read_text(errors="replace")
    if re.search(r"^\s*(Error|Fatal)\b", text, re.M | re.I):
        raise RuntimeError(f"ngspice reported an error, see {log}")
    return read_values(text)


# MODEL
def run_model(parameters, charges_pc, folder, width_ns=400.0):
    charges = folder / "charges.txt"
    charges.write_text("".join(f"{charge:.6f}\n" for charge in charges_pc))
    compiled = folder / "channel_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "channel_model", "-o", str(compiled)]
                   + [str(ROOT / source) for source in MODEL_SOURCES], check=True)
    # Without parameters the model keeps its own tt values
    given = plusargs(parameters) if parameters else []
    result = subprocess.run(["vvp", "-n", str(compiled), f"+charges={charges}", f"+width_ns={width_ns:g}"] + given,
                            capture_output=True, text=True, check=True)
    (folder / "model.log").write_text(result.stdout)
    windows = read_windows(result.stdout)
    if len(windows) != len(charges_pc):
        raise RuntimeError(f"the model converted {len(windows)} of {len(charges_pc)} charges")
    return windows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # The sweep asks for the parameters alone
    model_only = "--no-channel" in sys.argv[1:]
    write_spiceinit(folder)

    # The transistor channel is the long run, so it starts first and the block runs go beside it.
    channel = None
    if not model_only:
        channel = ngspice(write_deck("channel", CHANNEL_DECK, folder, header, netlist), folder)
    try:
        compare(folder, header, netlist, channel)
    finally:
        if channel and channel[0].poll() is None:
            channel[0].kill()
            channel[0].wait()


def compare(folder, header, netlist, channel):
    values = {}
    for source in BLOCK_DECKS:
        values.update(finish(*ngspice(write_deck(Path(source).stem, source, folder, header, netlist), folder)))
    parameters = pick(values, [name for name, _, _ in PARAMETERS], "block runs")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name in ("tau_ns", "transimpedance_kohm", "z_peak_mv", "cmp_spread_ns"):
        if name in values:
            print(f"{name} = {values[name]:.6g}")

    # The six charges, then an empty window
    windows = run_model(parameters, CHARGES_PC + [0.0], folder)
    for index, (_, code, ready, overflow) in enumerate(windows[:-1], 1):
        print(f"model_code_{index} = {code}")
        if not ready or overflow:
            raise RuntimeError(f"model window {index} ended without READY or with OVERFLOW")
    print(f"model_code_zero = {windows[-1][1]}")
    model_codes = [code for _, code, _, _ in windows[:-1]]
    print(f"model_lsb_fc = {lsb_fc(CHARGES_PC, model_codes):.6g}")
    if channel is None:
        return

    transistor = pick(finish(*channel), [f"code_{index}" for index in range(1, 7)], "transistor channel")
    transistor_codes = [round(transistor[f"code_{index}"]) for index in range(1, 7)]
    for index, code in enumerate(transistor_codes, 1):
        print(f"transistor_code_{index} = {code}")
    print(f"transistor_lsb_fc = {lsb_fc(CHARGES_PC, transistor_codes):.6g}")
    print(f"model_error_lsb = {model_error(model_codes, transistor_codes)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"model_bench.py: {error}")
