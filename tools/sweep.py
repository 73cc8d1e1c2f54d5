#!/usr/bin/env python3
"""Full-scale linearity of the channel model at the corners of sign-off."""

import glob
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CHARGES = 2001  # 0 to 20 pC in 10 fC steps
FULL_SCALE_PC = 20.0


def transitions(points):
    """{code: lowest charge that reaches it} from (charge, code) points in charge order.
    The first code of the sweep has no measured edge, so it is left out."""
    if not points:
        raise ValueError("no conversions in range")
    edges, highest = {}, points[0][1]
    for (charge_before, _), (charge, code) in zip(points, points[1:]):
        if code < highest:
            raise ValueError(f"code falls to {code} at {charge:.4f} pC")
        for reached in range(highest + 1, code + 1):
            edges[reached] = (charge_before + charge) / 2
        highest = max(highest, code)
    return edges


def linearity(points):
    """DNL and INL in LSB, missing codes, and the LSB in fC, from the transitions between the first
    and the last code of the sweep. INL is taken against the least-squares line of the transitions."""
    edges = transitions(points)
    codes = sorted(edges)
    if len(codes) < 3:
        raise ValueError("fewer than three code transitions")
    lsb = (edges[codes[-1]] - edges[codes[0]]) / (codes[-1] - codes[0])
    widths = [edges[code + 1] - edges[code] for code in codes[:-1]]
    dnl = [width / lsb - 1 for width in widths]
    missing = [code for code, width in zip(codes[:-1], widths) if width == 0]

    count = len(codes)
    mean_code = sum(codes) / count
    mean_edge = sum(edges[code] for code in codes) / count
    slope = sum((code - mean_code) * (edges[code] - mean_edge) for code in codes) / sum(
        (code - mean_code) ** 2 for code in codes)
    inl = [(edges[code] - mean_edge - slope * (code - mean_code)) / slope for code in codes]
    return {"dnl_lsb": max(abs(value) for value in dnl), "inl_lsb": max(abs(value) for value in inl),
            "missing_codes": len(missing), "lsb_fc": slope * 1e3, "first_code": codes[0] - 1,
            "last_code": codes[-1]}


def write_config(path):
    """A configuration with the model bench again as sweep_parameters, without its transistor
    channel and without rows, since signoff sim fails a run whose rows miss at any corner."""
    with open("signoff/iceslope.toml", "rb") as source:
        benches = [bench for bench in tomllib.load(source).get("bench", []) if bench["name"] == "model"]
    if len(benches) != 1:
        raise RuntimeError("signoff/iceslope.toml: no single model bench")
    cells = ", ".join(f'"{cell}"' for cell in benches[0]["cell"])
    path.write_text('include = "signoff/iceslope.toml"\n\n[[bench]]\nname = "sweep_parameters"\n'
                    f'command = "{benches[0]["command"]} --no-channel"\ncell = [{cells}]\n')


def corner_parameters(config, corner, out):
    subprocess.run(["signoff", "sim", str(config), "sweep_parameters", "--corner", corner, "-j", "1",
                    "--out", str(out)], check=True)
    logs = glob.glob(str(out / "**" / "sweep_parameters" / corner / "command.log"), recursive=True)
    if len(logs) != 1:
        raise RuntimeError(f"{out}: expected one command.log of the model bench at {corner}, found {len(logs)}")
    values = model_bench.read_values(Path(logs[0]).read_text(errors="replace"))
    return model_bench.pick(values, [name for name, _, _ in model_bench.PARAMETERS], logs[0])


def main():
    root = Path("build/sweep")
    root.mkdir(parents=True, exist_ok=True)
    config = Path("build/sweep.toml")
    write_config(config)
    charges = [FULL_SCALE_PC * index / (CHARGES - 1) for index in range(CHARGES)]
    for corner in CORNERS:
        folder = root / corner
        parameters = corner_parameters(config, corner, folder / "blocks")
        windows = model_bench.run_model(parameters, charges, folder)
        with open(root / f"{corner}.csv", "w") as table:
            table.write("charge_pc,code,overflow\n")
            for charge, code, _, overflow in windows:
                table.write(f"{charge:.4f},{code},{int(overflow)}\n")
        if not all(ready for _, _, ready, _ in windows):
            raise RuntimeError(f"{corner}: a window ended without READY")
        in_range = [(charge, code) for charge, code, _, overflow in windows if not overflow]
        result = linearity(in_range)
        overflow_from = min((charge for charge, _, _, overflow in windows if overflow), default=None)
        print(f"{corner}: DNL {result['dnl_lsb']:.3f} LSB, INL {result['inl_lsb']:.3f} LSB, "
              f"missing codes {result['missing_codes']}, LSB {result['lsb_fc']:.2f} fC, "
              f"codes {result['first_code']} to {result['last_code']}, OVERFLOW from "
              + (f"{overflow_from:.2f} pC" if overflow_from is not None else "none"))
    print(f"Steps of {FULL_SCALE_PC / (CHARGES - 1) * 1e3:.0f} fC, so each transition lies within half a step")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"sweep.py: {error}")
