import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, clock_edges, high_spans, load_table, mean_between
from .model import FLYING, NODES, SWITCHES, ClockLevel, ModelError, Pump, Table1D, Table2D

ROOT = Path(__file__).resolve().parent.parent

# TABLE GRIDS
# Switch tables span every gate drive and terminal voltage that the core meets from 0.5 V to
# 1.6 V of VOUT; plate and VPV tables span the drivers' range.
GATE_GRID = (-2.0, 2.0, 0.01)
TERMINAL_GRID = (-1.2, 1.2, 0.01)
PLATE_GRID = (-0.3, 0.8, 0.01)
VPV_GRID = (0.0, 0.6, 0.01)
ISO_GRID = (-0.3, 0.3, 0.002)
SETTLE_PERIODS = 6              # clock run: periods before the averaged window
AVERAGED_PERIODS = 4


def grid(spec):
    start, stop, step = spec
    return np.round(np.linspace(start, stop, int(round((stop - start) / step)) + 1), 9)


# NETLIST

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subckt(path, name):
    """Devices and capacitors of one subcircuit of a SPICE netlist."""
    lines = _logical_lines(Path(path).read_text())
    body, inside, ports = [], False, None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside, ports = True, fields[2:]
        elif inside and fields[0].lower() == ".ends":
            break
        elif inside:
            body.append(fields)
    if ports is None:
        raise ModelError(f"{path}: no subcircuit {name}")
    devices, capacitors = [], []
    for fields in body:
        if fields[0][0] in "Xx":
            plain = [f for f in fields[1:] if "=" not in f]
            params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
            devices.append(Device(fields[0], plain[:-1], plain[-1], params))
        elif fields[0][0] in "Cc":
            capacitors.append((fields[1], fields[2], _value(fields[3])))
    return ports, devices, capacitors


def _value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?", text.strip().lower())
    if not match:
        raise ModelError(f"unreadable value {text!r}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def core_switches(devices):
    """The netlist's MOSFET for each switch of the model, as (device, bulk is its drain)."""
    mos = [d for d in devices if "fet" in d.model]
    found = {}
    for gate, bulk, other in SWITCHES:
        matches = []
        for device in mos:
            drain, g, source, body = (n.upper() for n in device.nodes)
            if g == gate and body == bulk and {drain, source} == {bulk, other}:
                matches.append((device, drain == bulk))
        if len(matches) != 1:
            raise ModelError(f"switch {gate} {bulk} {other}: {len(matches)} devices in the netlist")
        found[(gate, bulk, other)] = matches[0]
    return found


def reuse_device(devices):
    for device in devices:
        if "fet" in device.model and device.nodes[1].upper() == "P3":
            return device
    raise ModelError("no reuse switch (gate P3) in the core netlist")


def _geometry(device):
    return " ".join(f"{key}={device.params[key]}" for key in ("w", "l", "ad", "as", "pd", "ps") if key in device.params)


# NGSPICE

# Every run of the model bench reads the same settings as signoff's own decks, whatever order
# the runs come in.
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")


def ngspice(path):
    """Run a deck in its own folder, log beside it, and fail on an exit code or an error line."""
    path = Path(path)
    (path.parent / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {path} (exit {result.returncode}, {len(errors)} errors); "
                         f"see {path.with_suffix('.log').name}")


def run_deck(directory, name, lines):
    path = Path(directory) / f"{name}.sp"
    path.write_text("\n".join([f"emmer-lift model parameters: {name}"] + lines + [".end", ""]))
    ngspice(path)


def _columns(path, count):
    """Value columns of a wrdata file whose vectors share one scale (every other column)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count:
        raise ModelError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 1::2]


# SWITCH TABLES

def switch_tables(directory, header, devices):
    """I(Vg - Vx, Vy - Vx) from x to y for each core switch, from a DC sweep of its own device."""
    found = core_switches(devices)
    kinds = {}
    for key, (device, bulk_is_drain) in found.items():
        kinds.setdefault((device.model, _geometry(device), bulk_is_drain), []).append(key)

    gates, terminals = grid(GATE_GRID), grid(TERMINAL_GRID)
    lines = [".include " + str(header), "VG g 0 0", "VY y 0 0"]
    for k, (model, geometry, bulk_is_drain) in enumerate(kinds):
        # x and the bulk at 0 V; the meter's current is the channel and junction current into y
        terminals_text = f"0 g y{k} 0" if bulk_is_drain else f"y{k} g 0 0"
        lines += [f"VM{k} y y{k} 0", f"XS{k} {terminals_text} {model} {geometry}"]
    lines += [".control", "set num_threads=1",
              f"dc VY {TERMINAL_GRID[0]} {TERMINAL_GRID[1]} {TERMINAL_GRID[2]} VG {GATE_GRID[0]} {GATE_GRID[1]} {GATE_GRID[2]}",
              *[f"let into{k} = -i(vm{k})" for k in range(len(kinds))],
              "wrdata switches.txt " + " ".join(f"into{k}" for k in range(len(kinds))), ".endc"]
    run_deck(directory, "switches", lines)
    columns = _columns(Path(directory) / "switches.txt", len(kinds))
    if columns.shape[0] != len(gates) * len(terminals):
        raise ModelError(f"switch sweep: {columns.shape[0]} points, expected {len(gates) * len(terminals)}")

    tables = {}
    for k, (kind, keys) in enumerate(kinds.items()):
        table = Table2D(f"{kind[0].split('__')[-1]} {kind[1].split()[0]} {kind[1].split()[1]}",
                        gates, terminals, columns[:, k].reshape(len(gates), len(terminals)))
        for key in keys:
            tables[key] = table
    return tables


# CAPACITANCES

def mim_capacitance(directory, header, devices):
    """Each MIM instance's capacitance at the corner, from a small-signal run of its own size."""
    mims = [d for d in devices if "cap_mim" in d.model]
    sizes = sorted({(d.model, d.params["w"], d.params["l"]) for d in mims})
    lines = [".include " + str(header)]
    for k, (model, w, l) in enumerate(sizes):
        lines += [f"V{k} t{k} 0 dc 0 ac 1", f"XC{k} t{k} 0 {model} w={w} l={l}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg",
              "wrdata mim.txt " + " ".join(f"imag(i(v{k}))" for k in range(len(sizes))), ".endc"]
    run_deck(directory, "mim", lines)
    values = np.abs(_columns(Path(directory) / "mim.txt", len(sizes))[0]) / (2 * np.pi * 1e6)
    by_size = dict(zip(sizes, values))
    caps = {}
    for device in mims:
        top, plate = (n.upper() for n in device.nodes)
        if FLYING.get(top) != plate:
            raise ModelError(f"{device.name}: MIM between {top} and {plate} is not a flying cap")
        caps[top] = caps.get(top, 0.0) + by_size[(device.model, device.params["w"], device.params["l"])]
    return caps


def parasitics(core_caps, driver_caps):
    """Extracted capacitors: to ground where one end is not a model node, else between nodes.

    A capacitor between a flying node and its own plate adds to the pump capacitance."""
    ground, coupling, extra = {}, {}, {}
    for a, b, value in core_caps:
        a, b = a.upper(), b.upper()
        if a in NODES and b in NODES:
            if FLYING.get(a) == b or FLYING.get(b) == a:
                top = a if a in FLYING else b
                extra[top] = extra.get(top, 0.0) + value
            else:
                key = tuple(sorted((a, b)))
                coupling[key] = coupling.get(key, 0.0) + value
        else:
            for node in (a, b):
                if node in NODES:
                    ground[node] = ground.get(node, 0.0) + value
    # each driver adds its wire loads on its plate and on VPV
    for plate in ("BPA", "BPB"):
        for a, b, value in driver_caps:
            for node in (a, b):
                mapped = {"BP": plate, "VPV": "VPV"}.get(node.upper())
                if mapped:
                    ground[mapped] = ground.get(mapped, 0.0) + value
    return ground, coupling, extra


# CLOCK LEVELS

def clock_levels(directory, header, netlist, vouts, vpv, plate_load):
    """Driver, reuse and isolation tables at each VOUT, and the clock run's phase widths and charge."""
    reuse = reuse_device(read_subckt(netlist, "dickson_core")[1])
    return [ClockLevel(**_dc_level(directory, header, netlist, vout, reuse),
                       **_clock_run(directory, header, netlist, vout, vpv, plate_load))
            for vout in vouts]


def _dc_level(directory, header, netlist, vout, reuse):
    name = f"level_{vout:.3f}"
    plates, vpvs, isos = grid(PLATE_GRID), grid(VPV_GRID), grid(ISO_GRID)
    lines = [f".include {header}", f".include {netlist}",
        f"VCK vck 0 {vout}", f"VOUT vout 0 {vout}",
        # driver held high and held low
        "VPVH pvh 0 0.4", "VBPH bph 0 0", f"XDH vck 0 bph pvh vck 0 bp_driver",
        "VPVL pvl 0 0.4", "VBPL bpl 0 0", f"XDL 0 vck bpl pvl vck 0 bp_driver",
        # reuse switch with P3 at VCK
        "VA ra 0 0", "VB rb 0 0",
        f"XR ra vck rb 0 {reuse.model} {_geometry(reuse)}",
        # isolation switch on
        f"VCORE core 0 {vout}", f"XI core vout vout vckiso vout vout 0 iso_switch",
        ".control", "set num_threads=1",
        f"dc VBPH {PLATE_GRID[0]} {PLATE_GRID[1]} {PLATE_GRID[2]} VPVH {VPV_GRID[0]} {VPV_GRID[1]} {VPV_GRID[2]}",
        f"wrdata {name}_high.txt i(vbph)",
        f"dc VBPL {PLATE_GRID[0]} {PLATE_GRID[1]} {PLATE_GRID[2]} VPVL {VPV_GRID[0]} {VPV_GRID[1]} {VPV_GRID[2]}",
        f"wrdata {name}_low.txt i(vbpl)",
        f"dc VB {PLATE_GRID[0]} {PLATE_GRID[1]} {PLATE_GRID[2]} VA {PLATE_GRID[0]} {PLATE_GRID[1]} {PLATE_GRID[2]}",
        f"wrdata {name}_reuse.txt i(va) i(vb)",
        f"dc VCORE {vout + ISO_GRID[0]:.4f} {vout + ISO_GRID[1]:.4f} {ISO_GRID[2]}",
        f"wrdata {name}_iso.txt i(vout)",
        ".endc"]
    run_deck(directory, name, lines)
    shape = (len(vpvs), len(plates))
    high = _columns(Path(directory) / f"{name}_high.txt", 1)[:, 0].reshape(shape)
    low = _columns(Path(directory) / f"{name}_low.txt", 1)[:, 0].reshape(shape)
    reuse_a, reuse_b = _columns(Path(directory) / f"{name}_reuse.txt", 2).T
    iso = _columns(Path(directory) / f"{name}_iso.txt", 1)[:, 0]
    return {
        "vout": vout,
        "driver_high": Table2D("driver high", vpvs, plates, high),
        "driver_low": Table2D("driver low", vpvs, plates, low),
        "reuse_a": Table2D("reuse into BPA", plates, plates, reuse_a.reshape(len(plates), len(plates))),
        "reuse_b": Table2D("reuse into BPB", plates, plates, reuse_b.reshape(len(plates), len(plates))),
        "iso": Table1D("isolation switch", isos, iso),
    }


def _clock_run(directory, header, netlist, vout, vpv, plate_load):
    """The clock path alone (sequencer, header, generator, both drivers on loaded plates), EN high
    from the start: P1 and P3 widths and the VDDA + VDDD charge per period."""
    name = f"clock_{vout:.3f}"
    period = 5e-6
    stop = (SETTLE_PERIODS + AVERAGED_PERIODS + 1) * period
    lines = [f".include {header}", f".include {netlist}",
             # the kit flops' solver setting of the benches' fixture
             ".options chgtol=1e-15",
             # sources as in the benches' fixture, with this table's VOUT
             f"VSOURCE source 0 {vpv}", "RSOURCE source vpv 1k",
             f"VRAIL rail 0 {vout}", "VMETER_VOUT rail vout_pin 0", "VMETER_VDDA rail vdda_pin 0",
             "VMETER_VDDD rail vddd_pin 0",
             f"VCLK clk_source 0 pulse(0 {vout} 2.5u 5n 5n 2.495u 5u)", "RCLK clk_source clk 1k",
             f"VRESET reset_source 0 pwl(0 0 1u 0 1.005u {vout})", "RRESET reset_source reset_n 1k",
             f"VEN en_source 0 pwl(0 0 0.5u 0 0.505u {vout})", "REN en_source en 1k",
             f"VREUSE reuse_source 0 {vout}", "RREUSE reuse_source reuse_en 1k",
             # the clock path, its plates loaded as the core loads them
             "XSEQ clk en reset_n pon iso_on ckg ready vddd_pin 0 wake_seq",
             "XISO vcore vout_pin vdda_pin vck pon iso_on 0 iso_switch",
             "XPHASE ckg reuse_en p1 p2 p3 vck 0 phase_gen",
             "XDRVA p1 p2 bpa vpv vck 0 bp_driver",
             "XDRVB p2 p1 bpb vpv vck 0 bp_driver",
             f"CLA bpa 0 {plate_load['BPA']:.6g}",
             f"CLB bpb 0 {plate_load['BPB']:.6g}",
             "RCORE vcore vout_pin 1g",
             ".control", "set num_threads=1",
             f"tran 2n {stop:.6g} 0 40n uic",
             "set wr_singlescale", "set wr_vecnames",
             "let iclk = i(vmeter_vdda) + i(vmeter_vddd)",
             "let clk = v(clk)", "let vck = v(vck)", "let p1 = v(p1)", "let p3 = v(p3)",
             f"wrdata {name}.dat clk vck p1 p3 iclk", ".endc"]
    run_deck(directory, name, lines)
    try:
        table = load_table(Path(directory) / f"{name}.dat", ("clk", "vck", "p1", "p3", "iclk"))
        time = table["time"]
        edges = clock_edges(time, table["clk"])
        if len(edges) < SETTLE_PERIODS + AVERAGED_PERIODS + 1:
            raise MeasureError(f"{len(edges)} clock edges, need {SETTLE_PERIODS + AVERAGED_PERIODS + 1}")
        start, stop = edges[SETTLE_PERIODS], edges[SETTLE_PERIODS + AVERAGED_PERIODS]
        level = mean_between(time, table["vck"], start, stop) / 2
        widths = {}
        for signal in ("p1", "p3"):
            starts, stops = high_spans(time, table[signal], level)
            inside = (starts >= start) & (stops <= stop)
            if not np.any(inside):
                raise MeasureError(f"no whole {signal} pulse in the averaged window")
            widths[signal] = float(np.mean(stops[inside] - starts[inside]))
        charge = mean_between(time, table["iclk"], start, stop) * (stop - start) / AVERAGED_PERIODS
        if widths["p1"] + widths["p3"] >= period / 2:
            raise MeasureError(f"P1 {widths['p1']:.4g} s and P3 {widths['p3']:.4g} s overlap: the generator "
                               f"does not run as designed")
    except MeasureError as error:
        raise ModelError(f"clock run at VOUT {vout} V: {error}") from None
    return {"drive_time": widths["p1"], "reuse_time": widths["p3"], "clock_charge": charge}


# THE PUMP AT A CORNER

def pump(directory, header, netlist):
    """Switch tables, pump capacitances and parasitics of the extracted core at the corner."""
    _, core_devices, core_caps = read_subckt(netlist, "dickson_core")
    _, _, driver_caps = read_subckt(netlist, "bp_driver")
    tables = switch_tables(directory, header, core_devices)
    caps = mim_capacitance(directory, header, core_devices)
    ground, coupling, extra = parasitics(core_caps, driver_caps)
    for node, value in extra.items():
        caps[node] += value
    return Pump(tables, caps, ground, coupling)


def plate_load(pump):
    """Capacitance that each plate drives in the clock run: its pump caps and its own parasitic."""
    return {plate: sum(c for node, c in pump.caps.items() if FLYING[node] == plate) + pump.parasitic.get(plate, 0.0)
            for plate in ("BPA", "BPB")}


# PHOTODIODE
# ngspice gives the kit's photodiode instance quantised currents at any area (its card scales
# area by 1e12), so the junction is taken from the card itself, per um2 and um of edge, with
# the corner's capacitance factor read back from ngspice and SPICE's temperature laws.

PHOTODIODE_AREA_UM2 = 250000.0      # 500 um x 500 um
PHOTODIODE_PERIMETER_UM = 2000.0
PHOTODIODE_SHUNT = 1e9              # the card has none; 0.4 nA at 0.4 V


def photodiode_card(kit):
    text = (Path(kit) / "continuous/models_diodes.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__photodiode")
    body = text[start:text.index(".ends", start)]
    card = {}
    for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*(\{[^}]*\}|\S+)", body, flags=re.M):
        card[name.lower()] = value.strip("{}")
    return card


def photodiode_junction(directory, header, temp_c, bias=0.4):
    """Saturation current, ideality and capacitance at `bias` of the stated junction at the corner."""
    kit = re.search(r"^\.include (\S+)/continuous/", Path(header).read_text(), flags=re.M)
    if not kit:
        raise ModelError(f"{header}: no kit include")
    card = photodiode_card(kit.group(1))
    run_deck(directory, "photodiode", [f".include {header}", "VF factor 0 {sw_func_psd_nw_cj}",
                                       ".control", "op", "wrdata photodiode.txt v(factor)", ".endc"])
    factor = float(_columns(Path(directory) / "photodiode.txt", 1)[0, 0])

    def number(name):
        expression = card[name].replace("sw_func_psd_nw_cj", repr(factor))
        if not re.fullmatch(r"[-+*/0-9.eE() ]+", expression):
            raise ModelError(f"photodiode card: cannot read {name} = {card[name]}")
        return float(eval(expression))

    ideality, tref = number("n"), number("tref")
    kelvin, nominal = temp_c + 273.15, tref + 273.15
    vt = 8.617333262e-5 * kelvin
    at_nominal = number("js") * PHOTODIODE_AREA_UM2 + number("jsw") * PHOTODIODE_PERIMETER_UM
    saturation = at_nominal * (kelvin / nominal) ** (number("xti") / ideality) \
        * np.exp((kelvin / nominal - 1) * number("eg") / (ideality * vt))

    def depletion(c0, grading, potential):
        # SPICE's linear extension above half the built-in potential
        if bias < 0.5 * potential:
            return c0 / (1 - bias / potential) ** grading
        return c0 / 0.5 ** (1 + grading) * (1 - 0.5 * (1 + grading) + grading * bias / potential)

    rise = temp_c - tref
    bottom = number("cj") * (1 + number("cta") * rise) * PHOTODIODE_AREA_UM2
    edge = number("cjsw") * (1 + number("ctp") * rise) * PHOTODIODE_PERIMETER_UM
    capacitance = depletion(bottom, number("mj"), number("pb") - number("tpb") * rise) \
        + depletion(edge, number("mjsw"), number("php") - number("tphp") * rise)
    return {"saturation_current": float(saturation), "ideality": ideality, "capacitance": float(capacitance),
            "shunt": PHOTODIODE_SHUNT, "temp_c": temp_c}
