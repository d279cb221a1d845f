#!/usr/bin/env python3
"""Spread of f0 at 27 C, tt, from the schematic: the offset budget by block and the trim over a process-and-mismatch set."""

import argparse
import csv
import fnmatch
import math
import multiprocessing
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vitaltrack import netlist, trim  # noqa: E402
from vitaltrack.bench import Board, write_deck  # noqa: E402
from vitaltrack.ngspice import Session, SimulationError  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
PARAMETER_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice")
MODEL_FILES = ("models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
               "models_resistors.spice", "models_capacitors.spice")
CORNER_FILES = ("corners/tt.spice", "corners/tt/specialized_cells.spice",
                "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")
TOP = ROOT / "cells/vitaltrack.spice"

# The kit writes some process parameters as GAUSS(0, relative sigma, 1) added to the nominal.
# ngspice scales a relative sigma by the nominal, here 0, so these draw nothing; the run draws
# them itself from the same sigmas, one normal deviate each, seeded by the sample.
RELATIVE_DRAW = re.compile(
    r"^\.param\s+(\w+)\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*[-+0-9.eE]+\}\s*\+\s*"
    r"process_mc_factor\*MC_PR_SWITCH\*GAUSS\(0,([0-9.eE-]+),1\)\s*$")

# BLOCKS OF THE OFFSET BUDGET
# Device paths below the top cell; every device falls in the first block that matches it.
def replica_units():
    """Instance names of the replica OTAs in otacore: the units driven by the step."""
    return [line.split()[0].lower() for line in netlist.subcircuits(TOP)["otacore"][1]
            if line.split()[1:3] == ["sp", "sn"]]


def blocks_of_budget():
    units = [f"xip.xcore.{unit}.x[ab]" for unit in replica_units()]
    return [
        ("replica pair", [f"{unit}.xin?" for unit in units]),
        ("replica loads and pfet cascodes", [f"{unit}.{device}" for unit in units for device in ("xload*", "xpcas*")]),
        ("replica cmfb", [f"{unit}.xcmfb.*" for unit in units]),
        ("replica tail and nfet cascodes", [f"{unit}.{device}" for unit in units for device in ("xtail*", "xcas?")]),
        ("erramp pairs", ["xip.xerr.xop", "xip.xerr.xon", "xip.xerr.xtp", "xip.xerr.xtn"]),
        ("erramp fold, tails and bias", ["xip.xerr.*"]),
        ("refnet ratio", ["xip.xref.xref.*"]),
        ("R_ref", ["xip.xref.xrref.*"]),
        ("filter OTAs (tracking)", ["xip.xcore.x[1234].*", "xip.xcore.x[13][abcd].*"]),
        ("filter capacitors", ["xip.xcaps.xc1*", "xip.xcaps.xc2*", "xip.xcaps.xlead*"]),
        ("bias, vcmbuf, buffers, replica caps", ["*"]),
    ]


def partition(paths):
    """{block: [device paths]}, each device in the first block whose patterns match it."""
    budget = blocks_of_budget()
    blocks = {name: [] for name, _ in budget}
    for path in paths:
        for name, patterns in budget:
            if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
                blocks[name].append(path)
                break
    return blocks


def parameter_file(name, folder, seed):
    """The kit's parameter file with its relative process draws made for this seed."""
    rng = np.random.default_rng(seed)
    lines = []
    for line in (KIT / "continuous" / name).read_text().splitlines():
        match = RELATIVE_DRAW.match(line.strip())
        if match:
            parameter, nominal, sigma = match.group(1), float(match.group(2)), float(match.group(3))
            line = f".param {parameter} = {nominal * (1 + sigma * rng.standard_normal()):.6g}"
        lines.append(line)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def header(folder, seed, mismatch, process):
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", f".param MC_PR_SWITCH={int(process)}",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in PARAMETER_FILES:
        path = parameter_file(name, folder, seed) if process else KIT / "continuous" / name
        lines.append(f'.include "{path}"')
    lines += [f'.include "{KIT / "continuous" / name}"' for name in MODEL_FILES]
    lines += [f'.include "{KIT / name}"' for name in CORNER_FILES]
    lines += [f".option seed={seed}", ".temp 27", ".param vdd=1.8", ".param vref=1.2"]
    return lines


def run_sample(task):
    """One sample in a fresh process: f0 at code 16 and, for a trim run, the pick and f0 at its code."""
    folder, netlist_path, top, seed, mismatch, process, trimmed = task
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(folder / "ngspice.log")
    board = Board(session, 1.8)
    try:
        session.source(write_deck(folder / "sample.sp", header(folder, seed, mismatch, process), netlist_path, top))
        f0_mid, code, clamped = board.production_pick(folder)
        row = {"seed": seed, "f0_code16_hz": f0_mid}
        if trimmed:
            board.set_code(code)
            row.update(code=code, clamped=int(clamped), f0_trimmed_hz=board.response()[0],
                       margin_pct=trim.end_margin_pct(f0_mid))
    except (SimulationError, ValueError) as error:
        return {"seed": seed, "error": str(error)}
    return row


def run_all(tasks, jobs):
    with multiprocessing.get_context("fork").Pool(jobs, maxtasksperchild=1) as pool:
        rows = pool.map(run_sample, tasks, chunksize=1)
    failed = [row for row in rows if "error" in row]
    if failed:
        sys.exit("spread: " + "; ".join(f"seed {row['seed']}: {row['error']}" for row in failed[:3]))
    return rows


def sigma_pct(values):
    logs = np.log(np.asarray(values, dtype=float))
    return 100 * float(np.std(logs, ddof=1))


def blocks(args):
    out = Path(args.out)
    paths = netlist.devices(TOP, "vitaltrack")
    groups = partition(paths)
    empty = [name for name, members in groups.items() if not members]
    if empty:
        sys.exit(f"spread: no device in block {empty}")
    groups["all devices"] = paths
    if args.only:
        groups = {name: members for name, members in groups.items() if any(word in name for word in args.only)}
    tasks = []
    for index, (name, members) in enumerate(groups.items()):
        folder = out / f"block{index}"
        folder.mkdir(parents=True, exist_ok=True)
        text, top = netlist.uniquified(TOP, "vitaltrack", members)
        (folder / "netlist.spice").write_text(text)
        tasks += [(folder / f"seed{seed}", folder / "netlist.spice", top, seed, True, False, False)
                  for seed in range(1, args.samples + 1)]
    rows = run_all(tasks, args.jobs)
    table, records = [], []
    for index, name in enumerate(groups):
        values = [row["f0_code16_hz"] for row in rows[index * args.samples:(index + 1) * args.samples]]
        records += [(name, seed, value) for seed, value in enumerate(values, 1)]
        table.append((name, len(groups[name]), sigma_pct(values)))
    with open(out / "blocks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "seed", "f0_code16_hz"])
        writer.writerows(records)
    parts = sum(sigma ** 2 for name, _, sigma in table if name != "all devices")
    lines = [f"f0 spread at code 16, tt, 27 C, schematic, seeds 1 to {args.samples}, mismatch of one block at a time",
             "", "| block | devices | sigma (%) | share of the variance (%) |", "|---|---|---|---|"]
    for name, count, sigma in table:
        share = "" if name == "all devices" else f"{100 * sigma ** 2 / parts:.0f}"
        lines.append(f"| {name} | {count} | {sigma:.2f} | {share} |")
    lines.append(f"| root sum of squares of the blocks | | {math.sqrt(parts):.2f} | |")
    report = "\n".join(lines) + "\n"
    (out / "blocks.md").write_text(report)
    print(report)


def process(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tasks = [(out / f"seed{seed}", TOP, "vitaltrack", seed, True, True, True) for seed in range(1, args.samples + 1)]
    rows = run_all(tasks, args.jobs)
    fields = ["seed", "f0_code16_hz", "code", "clamped", "f0_trimmed_hz", "margin_pct"]
    with open(out / "process.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    trimmed = np.array([row["f0_trimmed_hz"] for row in rows])
    margins = np.array([row["margin_pct"] for row in rows])
    clamped = [row["seed"] for row in rows if row["clamped"]]
    outside = [row["seed"] for row in rows if abs(row["f0_trimmed_hz"] / trim.TARGET_HZ - 1) > 0.02]
    codes = [row["code"] for row in rows]
    lines = [f"trim at 27 C, tt, schematic, process and mismatch, seeds 1 to {args.samples}", "",
             f"f0 at code 16: sigma {sigma_pct([row['f0_code16_hz'] for row in rows]):.2f} %",
             f"codes picked: {min(codes)} to {max(codes)}",
             f"clamped samples: {len(clamped)} {clamped}",
             f"f0 after trim: {trimmed.min() / 1e6:.4f} to {trimmed.max() / 1e6:.4f} MHz, "
             f"outside 1.96 to 2.04 MHz: {len(outside)} {outside}",
             f"margin to the end tap: mean {margins.mean():.2f} %, sigma {margins.std(ddof=1):.2f} %, "
             f"least {margins.min():.2f} %"]
    report = "\n".join(lines) + "\n"
    (out / "process.md").write_text(report)
    print(report)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=["blocks", "process"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--out", default=None)
    parser.add_argument("--only", nargs="*", help="blocks whose names hold one of these words")
    args = parser.parse_args()
    args.out = args.out or str(ROOT / "build/spread" / args.study)
    {"blocks": blocks, "process": process}[args.study](args)


if __name__ == "__main__":
    main()
