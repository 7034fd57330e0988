import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import parameters, records
from .measure import MeasureError, steady as measure_steady
from .model import ModelError, TheveninSource, level_at, steady, trace_period

ROOT = parameters.ROOT


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VOUT", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def transistor_steady(directory, header, netlist):
    """The steady bench on the whole circuit, with the extracted core, in this run's folder."""
    deck = (ROOT / "benches/steady.sp").read_text().splitlines()
    lines = [deck[0], f".include {header}", f".include {netlist}"]
    for line in deck[1:]:
        for name in ("blocks/emmer_lift.spice", "benches/fixture.inc", "benches/record.ctl"):
            line = line.replace(name, str(ROOT / name))
        lines.append(line)
    path = Path(directory) / "steady.sp"
    path.write_text("\n".join(lines) + "\n")
    start = time.perf_counter()
    parameters.ngspice(path)
    return measure_steady(Path(directory)), time.perf_counter() - start


def agreement(env):
    directory = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, vout = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VOUT"])

    # block runs at this corner
    start = time.perf_counter()
    pump = parameters.pump(directory, header, netlist)
    level, = parameters.clock_levels(directory, header, netlist, [vout], vdd, parameters.plate_load(pump))
    block_time = time.perf_counter() - start

    start = time.perf_counter()
    operating = steady(pump, level, TheveninSource(vdd, 1e3))
    model_time = time.perf_counter() - start

    figures, spice_time = transistor_steady(directory, header, netlist)
    spice = figures["iout_ua"]
    model = operating.iout * 1e6
    if spice <= 0:
        raise BenchError(f"transistor run gives no net current to compare: {spice:.4g} uA")

    print(f"iout_spice_ua = {spice:.4f}")
    print(f"iout_model_ua = {model:.4f}")
    print(f"err_pct = {100 * abs(model - spice) / spice:.3f}")
    print(f"eff_spice_pct = {figures['eff_pct']:.3f}")
    print(f"eff_model_pct = {100 * operating.efficiency:.3f}")
    print(f"iclk_model_ua = {level.clock_charge / pump.period * 1e6:.4f}")
    print(f"alpha_pct = {100 * max(pump.alpha('BPA'), pump.alpha('BPB')):.3f}")
    print(f"beta_pct = {100 * max(pump.beta(node) for node in ('A1', 'A2', 'A3', 'B1', 'B2', 'B3')):.3f}")
    print(f"model_cycles = {operating.cycles}")
    print(f"speed_ratio = {spice_time / model_time:.2f}")
    print(f"block_runs_s = {block_time:.1f}")


def long_records(env):
    """The datasheet's model records at this corner, into records.json."""
    directory = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    source = TheveninSource(vdd, 1e3)
    pump = parameters.pump(directory, header, netlist)
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vpv": vdd, "temp_c": temp,
              "alpha": max(pump.alpha("BPA"), pump.alpha("BPB")), "no_clock": {}}

    # clock levels over VOUT; where the clock path does not run, no level
    levels, load = [], parameters.plate_load(pump)
    for vout in records.LEVEL_VOUTS:
        try:
            levels += parameters.clock_levels(directory, header, netlist, [vout], vdd, load)
        except ModelError as error:
            result["no_clock"][f"{vout:g}"] = str(error)
    result["levels"] = [{"vout": level.vout, "drive_ns": level.drive_time * 1e9, "reuse_ns": level.reuse_time * 1e9,
                         "iclk_ua": level.clock_charge / pump.period * 1e6} for level in levels]
    tabulated = [level.vout for level in levels]

    # steady over VOUT, and the lowest VOUT that pumps
    result["steady"] = []
    for level in levels:
        try:
            operating = steady(pump, level, source)
        except ModelError as error:
            result["steady"].append({"vout": level.vout, "error": str(error)})
            continue
        result["steady"].append({"vout": level.vout, "iout_ua": operating.iout * 1e6, "ipv_ua": operating.ipv * 1e6,
                                 "eff_pct": 100 * operating.efficiency})
    pumping = [row["vout"] for row in result["steady"] if row.get("iout_ua", 0) > 0]
    lowest = min(pumping) if pumping else float("nan")
    result["lowest_pumping_vout"] = lowest

    # ripple on 1 nF at 1.15 V, model and transistors
    main = level_at(levels, 1.15)
    operating = steady(pump, main, source)
    times, trace = trace_period(pump, main, source, operating.state)
    result["ripple_model_mv"] = 1e3 * records.ripple(times, trace[-2], pump.period)
    transistor_steady(directory, header, netlist)
    result["ripple_transistor_mv"] = 1e3 * records.transistor_ripple(directory)

    # rise of 1 nF: from empty with the 1.15 V parameters, and from the lowest pumping VOUT
    times, vouts, currents = records.rise(pump, records.frozen(main), source, 0.0, 1.15, clock_from_storage=False)
    result["rise_empty"] = {"time_us": (times * 1e6).tolist(), "vout": vouts.tolist(),
                            "iout_ua": (currents * 1e6).tolist()}
    if lowest == lowest and lowest < 1.15 and all(v in tabulated for v in records.LEVEL_VOUTS
                                                  if lowest <= v <= 1.15):
        try:
            times, vouts, currents = records.rise(pump, lambda vout: level_at(levels, vout), source, lowest, 1.15)
            result["rise_lowest"] = {"time_us": (times * 1e6).tolist(), "vout": vouts.tolist(),
                                     "iout_ua": (currents * 1e6).tolist()}
        except ModelError as error:
            result["rise_lowest_error"] = str(error)

    # slow-switching boundary and photodiode sag
    result["boundary"] = records.boundary(pump, main, source)
    result["boundary_hz"] = {f"{factor:g}": records.boundary_frequency(result["boundary"], factor)
                             for factor in records.WIDTH_FACTORS}
    junction = parameters.photodiode_junction(directory, header, temp)
    result["photodiode"] = junction | {"area_um2": parameters.PHOTODIODE_AREA_UM2,
                                       "perimeter_um": parameters.PHOTODIODE_PERIMETER_UM}
    result["sag"] = records.sag(pump, main, junction)

    (directory / "records.json").write_text(json.dumps(result, indent=1))
    print(f"lowest_pumping_vout = {lowest:.3f}")
    print(f"rise_empty_us = {result['rise_empty']['time_us'][-1]:.1f}")
    if "rise_lowest" in result:
        print(f"rise_lowest_us = {result['rise_lowest']['time_us'][-1]:.1f}")
    print(f"ripple_model_mv = {result['ripple_model_mv']:.3f}")
    print(f"ripple_transistor_mv = {result['ripple_transistor_mv']:.3f}")
    print(f"boundary_khz = {result['boundary_hz']['1'] / 1e3:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m emmer_lift.model_bench")
    parser.add_argument("--records", action="store_true", help="the datasheet's long model records instead")
    args = parser.parse_args(argv)
    try:
        (long_records if args.records else agreement)(environment())
    except (BenchError, ModelError, MeasureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
