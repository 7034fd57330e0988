"""The lowest photocurrent at which the cold start still lifts VOUT through the rising threshold.

The coldstart bench holds VOUT at {vout} and VPV through 1 kohm. Here its held VPV is bisected
for the lowest level at which the cold start's net current into VOUT is still positive, VPV_min.
To hold VPV there, a photodiode must supply the macro's input current I_in and its own junction's
forward current and shunt:

    Iph_min = I_in(VPV_min) + Is (exp(VPV_min / (n Vt)) - 1) + VPV_min / Rsh

with Is, n and the junction's capacitance from the kit's photodiode card at the corner's
temperature (parameters.photodiode_junction, the model's own junction). The power that the
photodiode hands to the macro there is P_in = VPV_min x I_in. A last run replaces the held source
by that photodiode, a current source of 1.05 x Iph_min beside the junction, its capacitance and
shunt, behind the 1 kohm, started at VPV_min, and requires a positive net current.
"""
import argparse
import re
import sys
from pathlib import Path

from . import parameters, records
from .measure import MeasureError, coldstart
from .model import thermal_voltage
from .model_bench import BenchError, environment

ROOT = parameters.ROOT
DECK = ROOT / "benches/coldstart.sp"
SOURCE_LINES = ("VSOURCE source 0 pwl(0 0 100n {vdd})", "RSOURCE source vpv 1k")
LOWEST_VPV = 0.10           # V: bottom of the bisection
RESOLUTION = 0.005          # V: the bisection stops when VPV_min is known to this
CONFIRM_MARGIN = 1.05       # photocurrent of the confirming run, over Iph_min
NO_RING = ("whole cycles", "never starts")  # measure's words for a ring that gave too few periods


class FloorError(Exception):
    pass


def header_without_vdd(header):
    """The run's header with its own VPV level taken out, so that each deck sets its own."""
    lines = Path(header).read_text().splitlines()
    kept = [line for line in lines if not re.match(r"\s*\.param\s+vdd\s*=", line, flags=re.I)]
    if len(kept) != len(lines) - 1:
        raise FloorError(f"{header}: expected one '.param vdd=' line, found {len(lines) - len(kept)}")
    return kept


def deck(directory, name, header, netlist, vdd, source=None):
    """The coldstart bench in its own folder, at held VPV vdd, or with `source` lines for its VPV."""
    text = DECK.read_text().splitlines()
    for line in SOURCE_LINES:
        if line not in text:
            raise FloorError(f"{DECK}: no line '{line}' to replace")
    lines = [text[0]] + header + [f".param vdd={vdd:.6g}", f".include {netlist}"]
    for line in text[1:]:
        if source is not None and line in SOURCE_LINES:
            # the photodiode's lines take the held source's place, the resistor among them
            lines.extend(source if line == SOURCE_LINES[0] else [])
            continue
        lines.append(line.replace("blocks/emmer_lift.spice", str(ROOT / "blocks/emmer_lift.spice")))
    folder = Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "coldstart.sp"
    path.write_text("\n".join(lines) + "\n")
    parameters.ngspice(path)
    return folder


def held(directory, header, netlist, vpv, count):
    """Cold-start figures at held VPV, or None where the ring gave too few periods to measure."""
    folder = deck(directory, f"held_{count:02d}", header, netlist, vpv)
    try:
        figures = coldstart(folder)
    except MeasureError as error:
        if any(words in str(error) for words in NO_RING):
            print(f"# VPV {vpv:.4f} V: {error}", flush=True)
            return None
        raise
    print(f"# VPV {vpv:.4f} V: cs_iout {figures['cs_iout_na']:.4g} nA, cs_ipv {figures['cs_ipv_na']:.4g} nA, "
          f"{figures['cs_freq_khz']:.4g} kHz, {figures['steps']} steps", flush=True)
    return figures


def pumps(figures):
    return figures is not None and figures["cs_iout_na"] > 0


def floor(env):
    directory = Path(env["SIGNOFF_DIR"])
    header, netlist = header_without_vdd(env["SIGNOFF_HEADER"]), env["SIGNOFF_NETLIST"]
    top, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    count = 0
    best = held(directory, header, netlist, top, count)
    if not pumps(best):
        raise FloorError(f"the cold start gives no net current into VOUT at VPV {top} V")
    low, high = LOWEST_VPV, top
    while high - low > RESOLUTION:
        count += 1
        middle = (low + high) / 2
        figures = held(directory, header, netlist, middle, count)
        if pumps(figures):
            high, best = middle, figures
        else:
            low = middle

    vpv = high
    into_macro = best["cs_ipv_na"] * 1e-9
    junction = parameters.photodiode_junction(directory, env["SIGNOFF_HEADER"], temp, bias=vpv)
    slope = junction["ideality"] * thermal_voltage(temp)
    own = records.photocurrent_for(junction, vpv)       # the junction's and shunt's current at VPV_min
    photocurrent = into_macro + own

    # the photodiode itself in place of the held source, started at VPV_min
    source = [f"IPH 0 pd {CONFIRM_MARGIN * photocurrent:.6g}",
              f"BJUNCTION pd 0 I = {junction['saturation_current']:.6g} * (exp(V(pd) / {slope:.6g}) - 1)",
              f"CJUNCTION pd 0 {junction['capacitance']:.6g}",
              f"RSHUNT pd 0 {junction['shunt']:.6g}",
              "RSOURCE pd vpv 1k",
              f".ic v(pd)={vpv:.6g} v(vpv)={vpv:.6g}"]
    confirm = coldstart(deck(directory, "photodiode", header, netlist, vpv, source))
    if not confirm["cs_iout_na"] > 0:
        raise FloorError(f"the photodiode at {CONFIRM_MARGIN} x {photocurrent * 1e9:.4g} nA gives "
                         f"{confirm['cs_iout_na']:.4g} nA into VOUT")

    print(f"vpv_min_v = {vpv:.4f}")
    print(f"cs_iout_at_min_na = {best['cs_iout_na']:.4f}")
    print(f"cs_ipv_at_min_na = {best['cs_ipv_na']:.4f}")
    print(f"junction_na = {own * 1e9:.4f}")
    print(f"iph_min_na = {photocurrent * 1e9:.4f}")
    print(f"pin_min_nw = {vpv * into_macro * 1e9:.4f}")
    print(f"pph_min_nw = {vpv * photocurrent * 1e9:.4f}")
    print(f"confirm_cs_iout_na = {confirm['cs_iout_na']:.4f}")
    print(f"held_runs = {count + 1}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m emmer_lift.coldstart_floor", description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        floor(environment())
    except (BenchError, FloorError, MeasureError, parameters.ModelError) as error:
        print(f"coldstart_floor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
