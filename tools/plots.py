#!/usr/bin/env python3
# Datasheet plots from bench output: `make plots` runs the benches first.
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
CHARGES_PC = [1.0, 4.4, 7.8, 11.2, 14.6, 18.0]
OUT = Path("doc/plots")


def fail(message):
    sys.exit(f"plots: {message}")


def read_columns(path):
    if not path.is_file():
        fail(f"missing {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [float(row[0]) for row in rows[1:]], [float(row[1]) for row in rows[1:]]


def figure():
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    ax.grid(True, which="both", alpha=0.3)
    return fig, ax


# CODES AGAINST CHARGE
def channel_codes(folder, corner):
    log = folder / f"{corner}_cd_40p" / "run.log"
    if not log.is_file():
        fail(f"missing {log}; run the channel bench at {corner} first")
    text = log.read_text()
    codes = []
    for index in range(1, 7):
        match = re.search(rf"^code_{index}\s*=\s*(\S+)", text, re.M)
        if not match:
            fail(f"no code_{index} in {log}")
        codes.append(float(match.group(1)))
    return codes


def sweep_codes(folder, corner):
    path = folder / f"{corner}.csv"
    if not path.is_file():
        fail(f"missing {path}; run make sweep first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"charge_pc", "code"} <= rows[0].keys():
        fail(f"{path} has no charge_pc and code columns")
    return [float(row["charge_pc"]) for row in rows], [float(row["code"]) for row in rows]


def plot_codes(channel_folder, sweep_folder):
    fig, ax = figure()
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        charge, code = sweep_codes(sweep_folder, corner)
        ax.plot(charge, code, color=colour, lw=1, label=f"{corner} model sweep")
        ax.plot(CHARGES_PC, channel_codes(channel_folder, corner), "o", color=colour, ms=5,
                label=f"{corner} transistors")
    ax.set_xlabel("Charge (pC)")
    ax.set_ylabel("Code")
    ax.set_xlim(0, 20)
    ax.set_ylim(0, 260)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(OUT / "codes.png")


# TRANSIMPEDANCE
def plot_transimpedance(folder):
    fig, ax = figure()
    for corner in CORNERS:
        frequency, tz = read_columns(folder / f"{corner}_cd_40p" / "tz_curve.dat")
        ax.semilogx(frequency, tz, label=corner)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Transimpedance (dBohm)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "transimpedance.png")


# OUTPUT NOISE
def plot_noise(folder):
    fig, ax = figure()
    for name, label, style in [("density_cd2.dat", "Cd 2 pF", "-"), ("density_cd40.dat", "Cd 40 pF", "--")]:
        frequency, density = read_columns(folder / name)
        ax.loglog(frequency, [value * 1e9 for value in density], style, label=label)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Noise at Z (nV/rtHz)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "noise_density.png")


def noise_contributors(raw, count=8):
    lines = raw.read_text().splitlines() if raw.is_file() else fail(f"missing {raw}")
    start = lines.index("Variables:")
    size = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
    names = [re.sub(r"^[vi]\((.*)\)$", r"\1", lines[start + 1 + k].split()[1]) for k in range(size)]
    values_at = lines.index("Values:")
    values = [float(line.split()[-1]) for line in lines[values_at + 1:values_at + 1 + size]]
    noise = dict(zip(names, values))
    total = noise["onoise_total"]
    devices = {}
    for key, value in noise.items():
        match = re.match(r"onoise_total_(.+)$", key)
        if not match:
            continue
        name = match.group(1)
        mos = re.match(r"n\.(.+)\.nsg13_hv_[np]mos$", name)
        if mos:
            flicker = noise.get(f"{key}_flicker", 0.0)
            devices[mos.group(1)] = (value, flicker)
        elif name.startswith("r.") and not re.search(r"_(thermal|1overf)$", name):
            devices[name[2:]] = (value, 0.0)
    rows = ["| Device | Noise (uV rms) | Share of power (%) | Flicker share (%) |", "|---|---|---|---|"]
    for name, (value, flicker) in sorted(devices.items(), key=lambda item: -item[1][0])[:count]:
        rows.append(f"| {name} | {value * 1e6:.1f} | {100 * value**2 / total**2:.1f} | "
                    f"{100 * flicker**2 / value**2 if value else 0:.0f} |")
    rows.append(f"| total | {total * 1e6:.1f} | 100 | |")
    return "\n".join(rows) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    plots = Path("build/plots")
    plot_codes(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/iceslope/spec/channel"),
               Path("build/sweep"))
    plot_transimpedance(plots / "ac/spec/ac")
    plot_noise(plots / "noise/spec/noise/tt")
    table = noise_contributors(plots / "noise_schematic/spec/noise/tt/contributions_cd40.raw")
    (plots / "noise_contributors.md").write_text(table)
    print(table, end="")


if __name__ == "__main__":
    main()
