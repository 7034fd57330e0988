#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "ss_cold": {"process": "ss", "temp": 0, "rescap": "res_high__cap_low"},
    "ff_hot": {"process": "ff", "temp": 70, "rescap": "res_low__cap_low"},
}

# Devices as the core gates them: (model, length um, polarity)
DEVICES = {
    "nfet_01v8_lvt L0.15": ("sky130_fd_pr__nfet_01v8_lvt", 0.15, "n"),
    "nfet_01v8_lvt L0.5": ("sky130_fd_pr__nfet_01v8_lvt", 0.5, "n"),
    "nfet_01v8 L0.15": ("sky130_fd_pr__nfet_01v8", 0.15, "n"),
    "pfet_01v8_lvt L0.35": ("sky130_fd_pr__pfet_01v8_lvt", 0.35, "p"),
    "pfet_01v8_lvt L1.2": ("sky130_fd_pr__pfet_01v8_lvt", 1.2, "p"),
    "pfet_01v8_lvt L2": ("sky130_fd_pr__pfet_01v8_lvt", 2.0, "p"),
    "pfet_01v8 L0.15": ("sky130_fd_pr__pfet_01v8", 0.15, "p"),
}

WIDTHS = [0.42, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0]

# BIAS POINTS
# At VPV 0.40 V and VOUT 1.15 V the stage step is g = 0.25 V. A switch ends its
# transfer at |Vgs| = 2g with a few tens of mV across it, and blocks at |Vgs| <= g
# with the whole clock swing VPV across it.
STEP = 0.25
VPV = 0.40
VDS_ON = 0.02
CAP = 20e-12
PERIOD = 5e-6


def header(corner):
    c = CORNERS[corner]
    names = [
        f"continuous/parameters_fet_{c['process']}.spice",
        f"continuous/parameters_res_{c['rescap'].split('__')[0][4:]}.spice",
        f"continuous/parameters_cap_{c['rescap'].split('__')[1][4:]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_capacitors.spice",
        f"corners/{c['process']}.spice",
        f"rescap/{c['rescap']}.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in names]
    lines.append(f".temp {c['temp']}")
    return "\n".join(lines)


def deck(corner, vgs, vds):
    lines = [f"switch sweep {corner}", header(corner)]
    probes = []
    for key, (model, length, polarity) in DEVICES.items():
        for index, width in enumerate(WIDTHS):
            name = f"{key.replace(' ', '_').replace('.', 'p')}_{index}".lower()
            diff = 0.29 * width
            perimeter = 2 * (width + 0.29)
            if polarity == "n":
                lines.append(f"V{name} d_{name} 0 {vds}")
                lines.append(f"X{name} d_{name} g_n 0 0 {model} w={width} l={length} "
                             f"ad={diff:.4f} as={diff:.4f} pd={perimeter:.3f} ps={perimeter:.3f}")
            else:
                lines.append(f"V{name} d_{name} d_p 0")
                lines.append(f"X{name} d_{name} g_p s_p s_p {model} w={width} l={length} "
                             f"ad={diff:.4f} as={diff:.4f} pd={perimeter:.3f} ps={perimeter:.3f}")
            probes.append(name)
    lines.append(f"VGN g_n 0 {vgs}")
    lines.append(f"VDP d_p 0 1.0")
    lines.append(f"VSP s_p 0 {vds + 1.0}")
    lines.append(f"VGP g_p 0 {vds + 1.0 - vgs}")
    lines.append(".control")
    lines.append("op")
    for name in probes:
        lines.append(f"print abs(i(v{name}))")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines), probes


def simulate(corner, vgs, vds, workdir):
    text, probes = deck(corner, vgs, vds)
    path = Path(workdir) / f"sweep_{corner}_{vgs}_{vds}.sp"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}:\n{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        if line.strip().startswith("abs(i(v"):
            name = line.split("(v", 1)[1].split(")")[0]
            values[name] = float(line.split("=")[1])
    missing = [name for name in probes if name not in values]
    if missing:
        sys.exit(f"ngspice printed no current for {', '.join(missing)}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/switch_sweep.md")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as workdir:
        on = simulate("ss_cold", 2 * STEP, VDS_ON, workdir)
        on_stage1 = simulate("ss_cold", VPV + STEP, VDS_ON, workdir)
        off = simulate("ff_hot", STEP, VPV, workdir)

    charge = CAP * (VPV - STEP)
    rows = ["| device | W (um) | R on, ss_cold, Vgs 2g (kohm) | R*C / T | R on, Vgs VPV+g (kohm) "
            "| leakage, ff_hot, Vgs g, Vds VPV (nA) | leaked share of Q per half period (%) |",
            "|---|---|---|---|---|---|---|"]
    for key, (_, _, _) in DEVICES.items():
        for index, width in enumerate(WIDTHS):
            name = f"{key.replace(' ', '_').replace('.', 'p')}_{index}".lower()
            resistance = VDS_ON / on[name]
            resistance_stage1 = VDS_ON / on_stage1[name]
            leak = off[name]
            rows.append(f"| {key} | {width:g} | {resistance / 1e3:.1f} | {resistance * CAP / PERIOD:.3f} "
                        f"| {resistance_stage1 / 1e3:.1f} | {leak * 1e9:.3g} "
                        f"| {100 * leak * PERIOD / 2 / charge:.3g} |")
    table = "\n".join(rows)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(table + "\n")
    print(table)


if __name__ == "__main__":
    main()
