#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WIDTHS_NS = [50, 75, 100, 150, 200, 300, 400, 500, 600, 700, 800, 900, 1000]
NOMINAL_NS = 400
CHECK_CHARGE_PC = 7.8  # the charge of benches/collection.sp
WINDOWS = {"long": 1000, "short": 50}  # the two windows of benches/collection.sp, ns
BENCH_LOG = Path("build/collection/bench/spec/collection/tt/run.log")
TABLE = Path("build/collection/gain.csv")
PLOT = Path("doc/plots/collection.png")


# SHAPING
def shaped_peak(width_ns, tau_ns):
    """Z peak of a rectangular current pulse on Rf || Cf, in units of Q/Cf."""
    ratio = width_ns / tau_ns
    return (1.0 - math.exp(-ratio)) / ratio


def gain_point(windows, charges_pc):
    """LSB in fC from the windows that ended in range, and the code of each charge."""
    if len(windows) != len(charges_pc):
        raise ValueError(f"{len(windows)} windows for {len(charges_pc)} charges")
    if not all(ready for _, _, ready, _ in windows):
        raise ValueError("a window ended without READY")
    in_range = [(charge, code) for (_, code, _, overflow), charge in zip(windows, charges_pc) if not overflow]
    if len(in_range) < 3:
        raise ValueError(f"only {len(in_range)} windows in range")
    lsb = model_bench.lsb_fc([charge for charge, _ in in_range], [code for _, code in in_range])
    return lsb, {charge: code for (_, code, _, _), charge in zip(windows, charges_pc)}


# TRANSISTOR WINDOWS
def read_bench(text):
    """{window: (width in ns, code, overflow)} from the collection bench's log."""
    values = model_bench.read_values(text)
    names = ["charge_pc"] + [f"{name}_ns" for name in WINDOWS] + [f"code_{name}" for name in WINDOWS] \
        + [f"overflow_{name}" for name in WINDOWS]
    values = model_bench.pick(values, names, "collection bench")
    if not math.isclose(values["charge_pc"], CHECK_CHARGE_PC, rel_tol=1e-6):
        raise ValueError(f"the bench charge is {values['charge_pc']} pC, not {CHECK_CHARGE_PC}")
    found = {}
    for name, width in WINDOWS.items():
        if not math.isclose(values[f"{name}_ns"], width, rel_tol=1e-6):
            raise ValueError(f"the bench's {name} pulse is {values[f'{name}_ns']} ns, not {width}")
        found[name] = (width, round(values[f"code_{name}"]), values[f"overflow_{name}"] > 0.5)
    return found


def code_errors(transistor, model_codes):
    """{window: transistor code less the model's} for each window."""
    return {name: code - model_codes[width] for name, (width, code, _) in transistor.items()}


# MODEL
def model_curve(folder, widths_ns=WIDTHS_NS, charges_pc=model_bench.CHARGES_PC):
    """[(width, LSB in fC, {charge: code})] of the model at its own tt parameters."""
    curve = []
    for width in widths_ns:
        run = folder / f"width_{width}ns"
        run.mkdir(parents=True, exist_ok=True)
        windows = model_bench.run_model(None, charges_pc, run, width_ns=width)
        curve.append((width, *gain_point(windows, charges_pc)))
    return curve


def model_codes(folder, charge_pc=CHECK_CHARGE_PC):
    codes = {}
    for width in WINDOWS.values():
        run = folder / f"width_{width}ns"
        run.mkdir(parents=True, exist_ok=True)
        windows = model_bench.run_model(None, [charge_pc], run, width_ns=width)
        codes[width] = windows[0][1]
    return codes


# BENCH CHECK
def check():
    """Post step of the collection bench: the model's code of each window and the difference."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise RuntimeError(f"no run.log in {folder}")
    transistor = read_bench(log.read_text(errors="replace"))
    codes = model_codes(folder / "model")
    errors = code_errors(transistor, codes)
    for name, (width, _, overflow) in transistor.items():
        if overflow:
            raise RuntimeError(f"the {name} window ended with OVERFLOW")
        print(f"model_code_{name} = {codes[width]}")
        print(f"error_{name}_lsb = {errors[name]}")
    print(f"model_error_lsb = {max(abs(error) for error in errors.values())}")


# CURVE AND PLOT
def write_table(curve, path):
    nominal = dict((width, lsb) for width, lsb, _ in curve)[NOMINAL_NS]
    with open(path, "w") as table:
        table.write(f"width_ns,lsb_fc,gain_vs_{NOMINAL_NS}ns,code_{CHECK_CHARGE_PC}pc\n")
        for width, lsb, codes in curve:
            table.write(f"{width},{lsb:.2f},{nominal / lsb:.4f},{codes[CHECK_CHARGE_PC]}\n")


def plot(curve, transistor, run_name, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = [width for width, _, _ in curve]
    nominal = dict((width, lsb) for width, lsb, _ in curve)[NOMINAL_NS]
    tau = model_bench_tau_ns()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(widths, [lsb for _, lsb, _ in curve], "C0", lw=1.2, label="model, tt")
    top.plot(widths, [nominal * shaped_peak(NOMINAL_NS, tau) / shaped_peak(width, tau) for width in widths],
             "--", color="0.4", lw=1, label=f"Rf Cf shaping alone ({tau:.0f} ns)")
    top.set_ylabel("Charge per count (fC)")
    bottom.plot(widths, [codes[CHECK_CHARGE_PC] for _, _, codes in curve], "C0", lw=1.2, label="model, tt")
    bottom.plot([width for width, _, _ in transistor.values()], [code for _, code, _ in transistor.values()],
                "o", color="C1", ms=6, label=run_name)
    bottom.set_ylabel(f"Code at {CHECK_CHARGE_PC} pC")
    bottom.set_xlabel("Collection time, rectangular pulse (ns)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.axvline(NOMINAL_NS, color="0.5", lw=0.8, ls="--")
        axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def run_name(log):
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    return f"collection bench, tt, Cd 40 pF ({commit or log})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    parser.add_argument("--log", type=Path, default=BENCH_LOG)
    parser.add_argument("--run", help="name of the bench run for the plot's legend")
    args = parser.parse_args()
    if args.check:
        check()
        return

    if not args.log.is_file():
        raise RuntimeError(f"missing {args.log}; run the collection bench at tt first")
    transistor = read_bench(args.log.read_text(errors="replace"))
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    curve = model_curve(TABLE.parent / "model")
    write_table(curve, TABLE)
    plot(curve, transistor, args.run or run_name(args.log), ROOT / PLOT)

    nominal = dict((width, lsb) for width, lsb, _ in curve)[NOMINAL_NS]
    tau = model_bench_tau_ns()
    print("| Collection time (ns) | LSB (fC) | Gain against 400 ns | Rf Cf shaping | "
          f"Code at {CHECK_CHARGE_PC} pC, model | Code, transistors |")
    print("|---|---|---|---|---|---|")
    measured = {width: code for width, code, _ in transistor.values()}
    for width, lsb, codes in curve:
        shaping = shaped_peak(width, tau) / shaped_peak(NOMINAL_NS, tau)
        print(f"| {width} | {lsb:.1f} | {nominal / lsb:.3f} | {shaping:.3f} | {codes[CHECK_CHARGE_PC]} | "
              f"{measured.get(width, '')} |")
    print(f"Wrote {TABLE} and {PLOT}")


def model_bench_tau_ns():
    """Rf Cf of the model's own tt parameters, read from its source."""
    text = (ROOT / "model/iceslope_channel.sv").read_text()
    values = {}
    for name in ("RF", "CF"):
        match = next((line for line in text.splitlines() if line.strip().startswith(f"parameter real {name} ")), None)
        if match is None:
            raise RuntimeError(f"model/iceslope_channel.sv has no parameter {name}")
        values[name] = float(match.split("=")[1].split(",")[0])
    return values["RF"] * values["CF"] * 1e9


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"collection.py: {error}")
