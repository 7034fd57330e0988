#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

from emmer_lift import measure
from emmer_lift.measure import MeasureError

CONFIG = "signoff/emmer_lift.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# SWEEPS
# The wake-up point is the specification's wake-up row (VPV 0.40 V, VOUT 1.10 V). The low-VOUT
# points lie below the storage range and answer the design review's DR15.
SWEEPS = {
    "steady": {"bench": "steady", "corners": CORNERS, "vdd": (0.35, 0.40, 0.45),
               "vout": (1.0, 1.1, 1.15, 1.2, 1.3, 1.4, 1.5, 1.6)},
    "low_vout": {"bench": "steady", "corners": CORNERS, "vdd": (0.40,),
                 "vout": (0.5, 0.7, 0.9)},
    "wakeup": {"bench": "wakeup", "corners": CORNERS, "vdd": (0.40,), "vout": (1.10,)},
}

STEADY_FIELDS = ("corner", "vpv_v", "vout_v", "status", "iout_ua", "eff_pct", "ipv_ua",
                 "iclk_ua", "vpv_min_v", "gap_min_ns", "note")
WAKE_FIELDS = ("corner", "vpv_v", "vout_v", "status", "cycles", "iref_ua", "ifinal_ua",
               "ready_cycles", "note")
LOG_TROUBLE = re.compile(r"error|too small|abort|singular|fail", re.IGNORECASE)


def run_folder(out, sweep, corner, vdd, vout):
    """Folder of one run, as signoff sim names it."""
    return out / sweep / "spec" / SWEEPS[sweep]["bench"] / f"{corner}_vdd_{float(vdd)}_vout_{float(vout)}"


def points(sweep):
    plan = SWEEPS[sweep]
    return [(corner, vdd, vout) for corner in plan["corners"] for vdd in plan["vdd"]
            for vout in plan["vout"]]


# SIMULATION

def simulate(out, jobs, names):
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        plan = SWEEPS[name]
        command = ["signoff", "sim", CONFIG, plan["bench"],
                   "--corner", ",".join(plan["corners"]),
                   "--at", "vdd=" + ",".join(f"{value:.2f}" for value in plan["vdd"]),
                   "--at", "vout=" + ",".join(f"{value:.2f}" for value in plan["vout"]),
                   "--samples", "0", "-j", str(jobs), "--out", str(out / name)]
        log = out / f"{name}.log"
        print(" ".join(command), f"> {log}", flush=True)
        with log.open("w") as stream:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode

        # A run that failed is judged from its folder when the sweep is tabulated.
        print(f"{name}: signoff sim exited with {status}", flush=True)


# FIGURES

def trouble(folder):
    """First line of the run's ngspice or post log that names a fault, shortened."""
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if LOG_TROUBLE.search(line):
                return f"{name}: {line.replace(str(folder.resolve()) + '/', '').strip()[:160]}"
    return ""


def window_currents(folder):
    """Net, photodiode and clock-path currents over the steady bench's own averaging window."""
    table = measure.load_table(folder / "steady.dat", measure.STEADY_COLUMNS)
    time = table["time"]
    start, stop = measure.cycle_window(measure.clock_edges(time, table["clk"]), 15, 5)
    mean = {name: measure.mean_between(time, table[name], start, stop)
            for name in ("iout", "ipv", "iclk", "vout", "vsrc")}
    figures = {"iout_ua": mean["iout"] * 1e6, "ipv_ua": mean["ipv"] * 1e6,
               "iclk_ua": mean["iclk"] * 1e6}
    try:
        figures["eff_pct"] = measure.efficiency_pct(mean["iout"], mean["vout"], mean["ipv"], mean["vsrc"])
    except MeasureError:
        pass
    return figures


def steady_row(folder, corner, vdd, vout):
    row = {"corner": corner, "vpv_v": vdd, "vout_v": vout}
    try:
        row.update(measure.steady(folder))
        row["status"] = "ok"
        return row
    except MeasureError as error:
        reason = str(error).replace(str(folder) + "/", "")

    # The bench's post gives no figures where the photodiode current is negative, but the net
    # current is still read from its record, over the same window. Any other fault fails the run.
    try:
        currents = window_currents(folder)
    except MeasureError:
        currents = {}
    row.update(currents)
    if currents and "eff_pct" not in currents:
        row["status"] = "no efficiency"
        row["note"] = reason
    else:
        row["status"] = "failed"
        row["note"] = reason if currents else "; ".join(part for part in (reason, trouble(folder)) if part)
    return row


def wake_rows(folder, corner, vdd, vout):
    row = {"corner": corner, "vpv_v": vdd, "vout_v": vout}
    cycles = []
    try:
        table = measure.load_table(folder / "wake.dat", measure.WAKE_COLUMNS)
        time = table["time"]
        edges = measure.wake_edges(time, table["clk"], table["en"])
        means = measure.cycle_means(time, table["iout"], edges)
        cycles = [{"corner": corner, "cycle": number, "iout_ua": mean * 1e6}
                  for number, mean in enumerate(means, 1)]
        row.update(measure.wakeup(folder))
        row["status"] = "ok"
    except MeasureError as error:
        row["status"] = "failed"
        row["note"] = "; ".join(part for part in (str(error).replace(str(folder) + "/", ""),
                                                   trouble(folder)) if part)
    return row, cycles


# TABLES

def cell(value, digits=4):
    if value is None or value == "":
        return ""
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return "" if not math.isfinite(value) else f"{value:.{digits}g}"


def write_csv(path, fields, rows):
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({field: cell(row.get(field), 6) for field in fields})


def write_md(path, title, rows, figures):
    lines = [f"# {title}", "",
             "Transistor runs: extracted core, other blocks schematic. Written by "
             "scripts/datasheet_runs.py from `signoff sim` runs of the steady bench. Where the net "
             "current is not positive there is no efficiency.", "",
             "| corner | VPV (V) | VOUT (V) | " + " | ".join(figures) + " | status |",
             "|---|---|---|" + "---|" * len(figures) + "---|"]
    for row in rows:
        status = row["status"] if row["status"] == "ok" else f"{row['status']}: {row.get('note', '')}"
        values = " | ".join("none" if name == "eff_pct" and row.get("iout_ua", 1) <= 0
                            else cell(row.get(name)) for name in figures)
        lines.append(f"| {row['corner']} | {row['vpv_v']:.2f} | {row['vout_v']:.2f} | {values} | {status} |")
    path.write_text("\n".join(lines) + "\n")


def write_wake_md(path, wake, cycles):
    lines = ["# Wake-up current per cycle", "",
             "Transistor runs: extracted core, other blocks schematic. Written by "
             "scripts/datasheet_runs.py from `signoff sim` runs of the wakeup bench. Net current "
             "into VOUT in uA, averaged over each clock cycle after EN rises.", "",
             "| corner | VPV (V) | VOUT (V) | cycles | iref_ua | 90 % level (uA) | ready_cycles | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in wake:
        level = 0.9 * row["iref_ua"] if "iref_ua" in row else None
        status = row["status"] if row["status"] == "ok" else f"{row['status']}: {row.get('note', '')}"
        lines.append(f"| {row['corner']} | {row['vpv_v']:.2f} | {row['vout_v']:.2f} | "
                     f"{cell(row.get('cycles'))} | {cell(row.get('iref_ua'))} | {cell(level)} | "
                     f"{cell(row.get('ready_cycles'))} | {status} |")

    corners = [row["corner"] for row in wake]
    current = {(line["corner"], line["cycle"]): line["iout_ua"] for line in cycles}
    numbers = sorted({line["cycle"] for line in cycles})
    lines += ["", "| cycle | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for number in numbers:
        lines.append(f"| {number} | " + " | ".join(cell(current.get((corner, number)))
                                                   for corner in corners) + " |")
    path.write_text("\n".join(lines) + "\n")


def tabulate(out):
    missing = []

    steady = [steady_row(run_folder(out, "steady", *point), *point) for point in points("steady")]
    write_csv(out / "steady.csv", STEADY_FIELDS, steady)
    write_md(out / "steady.md", "Net current and efficiency over VPV and VOUT", steady,
             ("iout_ua", "eff_pct", "ipv_ua", "iclk_ua"))
    missing += [row for row in steady if row["status"] == "failed"]

    # A failed low-VOUT run is a result of its own, recorded with its reason.
    low = [steady_row(run_folder(out, "low_vout", *point), *point) for point in points("low_vout")]
    write_csv(out / "low_vout.csv", STEADY_FIELDS, low)
    write_md(out / "low_vout.md", "Net current below the storage range (DR15)", low,
             ("iout_ua", "ipv_ua"))

    wake, cycles = [], []
    for point in points("wakeup"):
        row, rows = wake_rows(run_folder(out, "wakeup", *point), *point)
        wake.append(row)
        cycles += rows
    write_csv(out / "wakeup.csv", WAKE_FIELDS, wake)
    write_csv(out / "wake_cycles.csv", ("corner", "cycle", "iout_ua"), cycles)
    write_wake_md(out / "wakeup.md", wake, cycles)
    missing += [row for row in wake if row["status"] == "failed"]

    for row in steady + low + wake:
        figures = ", ".join(f"{name}={cell(row[name])}" for name in
                            ("iout_ua", "eff_pct", "ipv_ua", "iclk_ua", "cycles", "iref_ua")
                            if name in row)
        print(f"{row['corner']} vdd={row['vpv_v']:.2f} vout={row['vout_v']:.2f}: {row['status']}"
              + (f": {figures}" if figures else "") + (f" ({row['note']})" if row.get("note") else ""))

    for row in missing:
        print(f"error: no figures at {row['corner']} vdd={row['vpv_v']:.2f} "
              f"vout={row['vout_v']:.2f}: {row['note']}", file=sys.stderr)
    return 1 if missing else 0


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor sweeps for the datasheet's curves.")
    parser.add_argument("step", choices=("simulate", "tabulate"))
    parser.add_argument("--out", type=Path, default=Path("build/datasheet"))
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for signoff sim (3)")
    parser.add_argument("--sweep", action="append", choices=tuple(SWEEPS),
                        help="simulate only this sweep (repeatable; default all)")
    args = parser.parse_args(argv)

    if args.step == "simulate":
        simulate(args.out, args.jobs, args.sweep or tuple(SWEEPS))
        return 0
    return tabulate(args.out)


if __name__ == "__main__":
    sys.exit(main())
