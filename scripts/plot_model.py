#!/usr/bin/env python3
import argparse
import io
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image, PngImagePlugin

from emmer_lift.records import WIDTH_FACTORS, boundary_frequency, shares

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SOURCE = "model (emmer_lift/model.py), block runs on the extracted core; make datasheet-model"


def load(runs):
    records = {}
    for corner in CORNERS:
        matches = sorted(Path(runs).glob(f"{corner}*/records.json"))
        if not matches:
            sys.exit(f"plot_model: no records.json for {corner} under {runs}")
        records[corner] = json.loads(matches[0].read_text())
    return records


def finish(figure, path):
    figure.text(0.01, 0.01, SOURCE, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    canvas = io.BytesIO()
    figure.savefig(canvas, dpi=100, format="png")
    plt.close(figure)

    # a 64-colour palette keeps the plot small
    metadata = PngImagePlugin.PngInfo()
    metadata.add_text("Software", "scripts/plot_model.py")
    Image.open(canvas).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=metadata)
    print(f"wrote {path}")


# RISE OF 1 NF

def plot_rise(records, doc):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4.2))
    for corner, record in records.items():
        empty = record["rise_empty"]
        axes[0].plot([t / 1e3 for t in empty["time_us"]], empty["vout"], color=COLOURS[corner], label=corner)
        if "rise_lowest" in record:
            lowest = record["rise_lowest"]
            axes[1].plot(lowest["time_us"], lowest["vout"], color=COLOURS[corner],
                         label=f"{corner}, from {record['lowest_pumping_vout']:g} V")
    axes[0].set(xlabel="time (ms)", ylabel="VOUT (V)",
                title="From empty: not possible without\nthe cold-start pump (clock supplied)")
    axes[1].set(xlabel="time (us)", ylabel="VOUT (V)", title="From the lowest VOUT that pumps")
    for axis in axes:
        axis.axhline(1.15, color="0.5", linestyle=":")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    finish(figure, Path(doc) / "rise_1nf.png")


# PHOTODIODE SAG

def plot_sag(records, doc):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4.2))
    for corner, record in records.items():
        rows = [row for row in record["sag"] if "vpv_mean_v" in row]
        voc = [row["voc_v"] for row in rows]
        axes[0].plot(voc, [row["vpv_mean_v"] for row in rows], color=COLOURS[corner], label=f"{corner} mean")
        axes[0].plot(voc, [row["vpv_min_v"] for row in rows], color=COLOURS[corner], linestyle="--")
        axes[1].plot(voc, [row["iout_ua"] for row in rows], color=COLOURS[corner], label=corner)
    axes[0].plot([0.35, 0.5], [0.35, 0.5], color="0.5", linestyle=":", label="unloaded")
    diode = records["tt"]["photodiode"]
    axes[0].set(xlabel="photodiode open-circuit voltage (V)", ylabel="VPV (V)",
                title=f"VPV at VOUT 1.15 V: mean (solid), minimum (dashed)")
    axes[1].axhline(0.5, color="0.5", linestyle=":")
    axes[1].set(xlabel="photodiode open-circuit voltage (V)", ylabel="net IOUT (uA)",
                title=f"{diode['area_um2'] / 1e6:g} mm2 junction behind 1 kohm")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    finish(figure, Path(doc) / "vpv_sag.png")


# SLOW-SWITCHING BOUNDARY

def plot_boundary(records, doc):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4.2))
    rows = records["tt"]["boundary"]
    for factor in WIDTH_FACTORS:
        points = shares(rows, factor)
        axes[0].plot([p[0] / 1e3 for p in points], [p[1] for p in points], marker="o", label=f"W x{factor:g}")
    axes[0].axhline(1 / math.sqrt(2), color="0.5", linestyle=":")
    axes[0].axvline(200, color="0.5", linestyle="--")
    axes[0].set(xscale="log", xlabel="clock (kHz)", ylabel="charge a period / its most",
                title="tt, VOUT 1.15 V")
    axes[0].legend(fontsize=8)
    for corner, record in records.items():
        pairs = [(factor, boundary_frequency(record["boundary"], factor)) for factor in WIDTH_FACTORS]
        pairs = [(factor, frequency) for factor, frequency in pairs if frequency == frequency]
        axes[1].plot([p[0] for p in pairs], [p[1] / 1e3 for p in pairs], marker="o", color=COLOURS[corner],
                     label=corner)
    axes[1].axhline(200, color="0.5", linestyle="--")
    axes[1].set(xscale="log", yscale="log", xlabel="switch width factor", ylabel="boundary (kHz)",
                title="clock at which the charge falls to 1/sqrt(2)")
    axes[1].set_xticks(WIDTH_FACTORS, [f"{factor:g}" for factor in WIDTH_FACTORS])
    axes[1].xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    finish(figure, Path(doc) / "slow_switching_boundary.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True)
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()
    records = load(args.runs)
    plot_rise(records, args.doc)
    plot_sag(records, args.doc)
    plot_boundary(records, args.doc)
    table = Path(args.runs).parents[2] / "records.md"
    lines = ["| corner | lowest pumping VOUT (V) | rise from empty (ms) | rise from lowest (us) | ripple model (mV) "
             "| ripple transistors (mV) | boundary at W x1 (kHz) |", "|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        lowest = record.get("rise_lowest", {}).get("time_us", [float("nan")])[-1]
        lines.append(f"| {corner} | {record['lowest_pumping_vout']:g} | {record['rise_empty']['time_us'][-1] / 1e3:.2f} "
                     f"| {lowest:.0f} | {record['ripple_model_mv']:.3f} | {record['ripple_transistor_mv']:.3f} "
                     f"| {boundary_frequency(record['boundary'], 1.0) / 1e3:.0f} |")
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
