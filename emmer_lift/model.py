import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K


class ModelError(Exception):
    """Parameters or an operating point that the model cannot work with."""


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


# TABLES

def _uniform_grid(grid, name, axis):
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or len(grid) < 2:
        raise ModelError(f"{name}: {axis} grid needs at least two points")
    steps = np.diff(grid)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ModelError(f"{name}: {axis} grid is not uniform and ascending")
    return grid, steps.mean()


def _cell(grid, step, value):
    # Newton iterates may stray outside the table: they see its edge, and `covers` judges the
    # accepted states.
    position = np.clip((np.asarray(value, dtype=float) - grid[0]) / step, 0, len(grid) - 1)
    index = np.minimum(np.floor(position).astype(int), len(grid) - 2)
    return index, position - index


def _covers(grid, value, name, axis):
    value = np.asarray(value, dtype=float)
    margin = 1e-9 + 1e-6 * (grid[-1] - grid[0])
    outside = (value < grid[0] - margin) | (value > grid[-1] + margin)
    if np.any(outside):
        raise ModelError(f"{name}: {axis} = {value[outside].flat[0]:.4g} V lies outside the table "
                         f"({grid[0]:.4g} .. {grid[-1]:.4g} V)")


@dataclass
class Table1D:
    """Current against one voltage, linear between points."""
    name: str
    grid: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.grid, self.step = _uniform_grid(self.grid, self.name, "v")
        self.current = np.asarray(self.current, dtype=float)
        if self.current.shape != self.grid.shape or not np.all(np.isfinite(self.current)):
            raise ModelError(f"{self.name}: current does not match its grid or is not finite")

    def covers(self, value):
        _covers(self.grid, value, self.name, "v")

    def __call__(self, value):
        i, t = _cell(self.grid, self.step, value)
        low, high = self.current[i], self.current[i + 1]
        return low + t * (high - low), (high - low) / self.step


@dataclass
class Table2D:
    """Current against two voltages u and v, bilinear between points."""
    name: str
    u: np.ndarray
    v: np.ndarray
    current: np.ndarray         # shape (len(u), len(v))

    def __post_init__(self):
        self.u, self.du = _uniform_grid(self.u, self.name, "u")
        self.v, self.dv = _uniform_grid(self.v, self.name, "v")
        self.current = np.asarray(self.current, dtype=float)
        if self.current.shape != (len(self.u), len(self.v)) or not np.all(np.isfinite(self.current)):
            raise ModelError(f"{self.name}: current does not match its grid or is not finite")

    def covers(self, u, v):
        _covers(self.u, u, self.name, "u")
        _covers(self.v, v, self.name, "v")

    def __call__(self, u, v):
        """Current and its partial derivatives in u and v."""
        i, s = _cell(self.u, self.du, u)
        j, t = _cell(self.v, self.dv, v)
        c00, c10 = self.current[i, j], self.current[i + 1, j]
        c01, c11 = self.current[i, j + 1], self.current[i + 1, j + 1]
        value = (1 - s) * (1 - t) * c00 + s * (1 - t) * c10 + (1 - s) * t * c01 + s * t * c11
        d_u = ((1 - t) * (c10 - c00) + t * (c11 - c01)) / self.du
        d_v = ((1 - s) * (c01 - c00) + s * (c11 - c10)) / self.dv
        return value, d_u, d_v

    def scaled(self, factor):
        return replace(self, current=self.current * factor, name=f"{self.name} x{factor:g}")


def blend(low, high, weight):
    """Table between two tables on the same grid, for a clock level between their VOUTs."""
    if low.current.shape != high.current.shape:
        raise ModelError(f"{low.name} and {high.name} lie on different grids")
    return replace(low, current=(1 - weight) * low.current + weight * high.current)


# CORE TOPOLOGY
# Flying nodes A1..A3 and B1..B3 carry the pump caps, A4 and B4 the gate-only cell. A switch is
# (gate, bulk-side node, other node): its bulk sits on the DC node, so its current is a function
# of Vg - Vx and Vy - Vx alone.

NODES = ("VPV", "D1", "D2", "VCORE", "A1", "A2", "A3", "A4", "B1", "B2", "B3", "B4", "BPA", "BPB")
FLYING = {"A1": "BPA", "B2": "BPA", "A3": "BPA", "B4": "BPA",
          "B1": "BPB", "A2": "BPB", "B3": "BPB", "A4": "BPB"}
PUMP_CAPS = ("A1", "A2", "A3", "B1", "B2", "B3")

SWITCHES = (
    ("A2", "VPV", "A1"), ("B2", "VPV", "B1"),           # stage 1 NMOS
    ("BPB", "D1", "A1"), ("BPA", "D1", "B1"),           # stage 1 PMOS, gated by the antiphase plate
    ("A3", "D1", "A2"), ("B3", "D1", "B2"),             # stage 2 NMOS
    ("A1", "D2", "A2"), ("B1", "D2", "B2"),             # stage 2 PMOS
    ("A4", "D2", "A3"), ("B4", "D2", "B3"),             # stage 3 NMOS
    ("A2", "VCORE", "A3"), ("B2", "VCORE", "B3"),       # stage 3 PMOS
    ("B4", "VCORE", "A4"), ("A4", "VCORE", "B4"),       # fourth cell
    ("B1", "VPV", "A1"), ("A1", "VPV", "B1"),           # start-up pairs
    ("B2", "D1", "A2"), ("A2", "D1", "B2"),
    ("B3", "D2", "A3"), ("A3", "D2", "B3"),
)


# SOURCES
# A source feeds VPV through its series resistance. `into_vpv` gives that current with its
# derivatives in VPV and in the source's own nodes; `own_rate` gives those nodes' dV/dt.

@dataclass
class TheveninSource:
    """A held voltage behind a resistance, as the benches feed VPV."""
    voltage: float
    resistance: float = 1e3

    nodes = ()

    def __post_init__(self):
        if not self.resistance > 0:
            raise ModelError(f"source resistance must be positive, not {self.resistance}")

    def into_vpv(self, vpv, own):
        return (self.voltage - vpv) / self.resistance, -1 / self.resistance, np.zeros(0)

    def own_rate(self, vpv, own):
        return np.zeros(0), np.zeros(0), np.zeros((0, 0))

    def start(self):
        return np.zeros(0)

    def open_circuit_voltage(self):
        return self.voltage


@dataclass
class Photodiode:
    """Photocurrent into a junction with its shunt and capacitance, behind a series resistance."""
    photocurrent: float
    saturation_current: float
    ideality: float
    capacitance: float
    shunt: float
    temp_c: float
    resistance: float = 1e3

    nodes = ("PD",)

    def __post_init__(self):
        for name in ("saturation_current", "ideality", "capacitance", "shunt", "resistance"):
            value = getattr(self, name)
            if not (value > 0 and np.isfinite(value)):
                raise ModelError(f"photodiode {name} must be positive and finite, not {value}")
        if not self.photocurrent >= 0:
            raise ModelError(f"photocurrent must not be negative, not {self.photocurrent}")

    def junction(self, v):
        """Diode and shunt current at junction voltage v, and its slope."""
        slope = self.ideality * thermal_voltage(self.temp_c)
        current = self.saturation_current * np.expm1(v / slope) + v / self.shunt
        return current, self.saturation_current * np.exp(v / slope) / slope + 1 / self.shunt

    def open_circuit_voltage(self):
        """V at which Iph = Is (exp(V / n Vt) - 1) + V / Rsh."""
        if self.photocurrent == 0:
            return 0.0
        slope = self.ideality * thermal_voltage(self.temp_c)
        diode_only = slope * math.log1p(self.photocurrent / self.saturation_current)
        return brentq(lambda v: self.photocurrent - self.junction(v)[0], 0.0, diode_only * (1 + 1e-6) + 1e-12,
                      xtol=1e-12)

    def into_vpv(self, vpv, own):
        return (own[0] - vpv) / self.resistance, -1 / self.resistance, np.array([1 / self.resistance])

    def own_rate(self, vpv, own):
        junction, slope = self.junction(own[0])
        rate = (self.photocurrent - junction - (own[0] - vpv) / self.resistance) / self.capacitance
        d_vpv = np.array([1 / (self.resistance * self.capacitance)])
        d_own = np.array([[-(slope + 1 / self.resistance) / self.capacitance]])
        return np.array([rate]), d_vpv, d_own

    def start(self):
        return np.array([self.open_circuit_voltage()])


# CLOCK LEVEL
# Everything that moves with VCK (= VOUT): the drivers' output characteristics, the reuse switch
# with its gate at VCK, the isolation switch, the phase widths, and the clock-path charge.

@dataclass
class ClockLevel:
    vout: float
    driver_high: Table2D        # I(VPV, VBP) into BP, high side on
    driver_low: Table2D         # I(VPV, VBP) into BP, low side on
    reuse_a: Table2D            # I(VBPA, VBPB) into BPA, P3 high
    reuse_b: Table2D            # I(VBPA, VBPB) into BPB, P3 high
    iso: Table1D                # I(VCORE - VOUT) into VOUT
    drive_time: float           # P1 (and P2) high time, s
    reuse_time: float           # P3 high time, s
    clock_charge: float         # VDDA + VDDD charge per period, C


def level_at(levels, vout):
    """The clock level at `vout`, linear between the two tabulated VOUTs around it."""
    levels = sorted(levels, key=lambda level: level.vout)
    points = np.array([level.vout for level in levels])
    if not points[0] - 1e-9 <= vout <= points[-1] + 1e-9:
        raise ModelError(f"VOUT {vout:.4g} V lies outside the clock-level table ({points[0]:.4g} .. {points[-1]:.4g} V)")
    if len(levels) == 1:
        return replace(levels[0], vout=vout)
    k = int(np.clip(np.searchsorted(points, vout) - 1, 0, len(points) - 2))
    low, high = levels[k], levels[k + 1]
    weight = float(np.clip((vout - low.vout) / (high.vout - low.vout), 0.0, 1.0))
    tables = {name: blend(getattr(low, name), getattr(high, name), weight)
              for name in ("driver_high", "driver_low", "reuse_a", "reuse_b", "iso")}
    numbers = {name: (1 - weight) * getattr(low, name) + weight * getattr(high, name)
               for name in ("drive_time", "reuse_time", "clock_charge")}
    return ClockLevel(vout=vout, **tables, **numbers)


# PUMP

@dataclass
class Pump:
    """The two-branch core with its drivers, reuse switch and isolation switch."""
    switch_tables: dict         # (gate, bulk-side node, other node) -> Table2D of I(Vg - Vx, Vy - Vx) from x to y
    caps: dict                  # flying node -> pump capacitance to its plate, F
    parasitic: dict             # node -> capacitance to ground, F
    coupling: dict = field(default_factory=dict)    # (node, node) -> capacitance between them, F
    period: float = 5e-6

    def __post_init__(self):
        missing = [key for key in SWITCHES if key not in self.switch_tables]
        if missing:
            raise ModelError(f"no table for switch {missing[0]}")
        for node in FLYING:
            if node not in self.caps:
                raise ModelError(f"no capacitance for {node}")
        for name, value in list(self.caps.items()) + list(self.parasitic.items()) + list(self.coupling.items()):
            if not value >= 0 or not np.isfinite(value):
                raise ModelError(f"capacitance of {name} must be finite and not negative, not {value}")
        for node in FLYING:
            if not self.caps[node] > 0:
                raise ModelError(f"capacitance of {node} must be positive")
        for node in NODES:
            if self.capacitance_matrix()[NODES.index(node), NODES.index(node)] <= 0:
                raise ModelError(f"node {node} has no capacitance")

    def alpha(self, plate):
        """Bottom-plate fraction: the plate's own parasitic over the pump capacitance it carries."""
        carried = sum(self.caps[node] for node in PUMP_CAPS if FLYING[node] == plate)
        return self.parasitic.get(plate, 0.0) / carried

    def beta(self, node):
        return (self.parasitic.get(node, 0.0) + sum(c for pair, c in self.coupling.items() if node in pair)) / self.caps[node]

    def capacitance_matrix(self):
        size = len(NODES)
        matrix = np.zeros((size, size))

        def between(a, b, c):
            i, j = NODES.index(a), NODES.index(b)
            matrix[i, i] += c
            matrix[j, j] += c
            matrix[i, j] -= c
            matrix[j, i] -= c

        for node, plate in FLYING.items():
            between(node, plate, self.caps[node])
        for (a, b), c in self.coupling.items():
            between(a, b, c)
        for node, c in self.parasitic.items():
            matrix[NODES.index(node), NODES.index(node)] += c
        return matrix


@dataclass
class Phase:
    duration: float
    plate_a: str                # "high", "low" or "off"
    plate_b: str
    reuse: bool


def schedule(level, period, reuse=True):
    """P1, gap, P3, gap, P2, gap, P3, gap: the gaps share what the drive and reuse pulses leave."""
    half = period / 2
    gap = (half - level.drive_time - level.reuse_time) / 2
    if gap < 0:
        raise ModelError(f"drive {level.drive_time:.4g} s and reuse {level.reuse_time:.4g} s exceed a half period")
    pulse = [Phase(gap, "off", "off", False), Phase(level.reuse_time, "off", "off", reuse), Phase(gap, "off", "off", False)]
    return ([Phase(level.drive_time, "high", "low", False)] + pulse
            + [Phase(level.drive_time, "low", "high", False)] + pulse)


class Circuit:
    """Node equations C dV/dt = I(V) for one clock level and one source."""

    def __init__(self, pump, level, source):
        self.pump, self.level, self.source = pump, level, source
        self.size = len(NODES)
        self.own = len(source.nodes)
        self.inverse = np.linalg.inv(pump.capacitance_matrix())
        index = {name: k for k, name in enumerate(NODES)}
        tables = [pump.switch_tables[key] for key in SWITCHES]
        first = tables[0]
        for table in tables[1:]:
            if table.u.shape != first.u.shape or table.v.shape != first.v.shape \
                    or not (np.allclose(table.u, first.u) and np.allclose(table.v, first.v)):
                raise ModelError(f"switch tables {first.name} and {table.name} lie on different grids")
        self.grid = first
        self.stack = np.stack([table.current for table in tables])
        self.names = [table.name for table in tables]
        incidence = lambda column: np.eye(len(NODES))[[index[key[column]] for key in SWITCHES]]
        gate, bulk, other = incidence(0), incidence(1), incidence(2)
        self.to_u = gate - bulk         # u = Vg - Vx
        self.to_v = other - bulk        # v = Vy - Vx, and the current from x to y enters y
        self.spread = self.to_v.T
        self.rows = np.arange(len(SWITCHES))
        self.vpv, self.vcore = index["VPV"], index["VCORE"]
        self.plates = (index["BPA"], index["BPB"])

    def currents(self, v, phase):
        """Node currents and their Jacobian; also the currents into VOUT and from the source."""
        u, w = self.to_u @ v, self.to_v @ v
        value, d_u, d_v = self._switches(u, w)
        current = self.spread @ value
        jacobian = self.spread @ (d_u[:, None] * self.to_u + d_v[:, None] * self.to_v)

        # drivers
        vpv = v[self.vpv]
        for plate, state in zip(self.plates, (phase.plate_a, phase.plate_b)):
            if state == "off":
                continue
            table = self.level.driver_high if state == "high" else self.level.driver_low
            value, d_u, d_v = table(vpv, v[plate])
            current[plate] += value
            jacobian[plate, plate] += d_v
            jacobian[plate, self.vpv] += d_u
            if state == "high":
                current[self.vpv] -= value
                jacobian[self.vpv, plate] -= d_v
                jacobian[self.vpv, self.vpv] -= d_u

        # reuse switch
        if phase.reuse:
            a, b = self.plates
            for node, table in ((a, self.level.reuse_a), (b, self.level.reuse_b)):
                value, d_u, d_v = table(v[a], v[b])
                current[node] += value
                jacobian[node, a] += d_u
                jacobian[node, b] += d_v

        # isolation switch to the held VOUT
        into_vout, slope = self.level.iso(v[self.vcore] - self.level.vout)
        current[self.vcore] -= into_vout
        jacobian[self.vcore, self.vcore] -= slope

        return current, jacobian, into_vout, slope

    def _switches(self, u, w):
        grid = self.grid
        i, s = _cell(grid.u, grid.du, u)
        j, t = _cell(grid.v, grid.dv, w)
        k = self.rows
        c00, c10 = self.stack[k, i, j], self.stack[k, i + 1, j]
        c01, c11 = self.stack[k, i, j + 1], self.stack[k, i + 1, j + 1]
        value = (1 - s) * (1 - t) * c00 + s * (1 - t) * c10 + (1 - s) * t * c01 + s * t * c11
        d_u = ((1 - t) * (c10 - c00) + t * (c11 - c01)) / grid.du
        d_v = ((1 - s) * (c01 - c00) + s * (c11 - c10)) / grid.dv
        return value, d_u, d_v

    def covers(self, states, phase):
        """Raise if any accepted state lies outside a table that it used."""
        v = states[:self.size]
        u, w = self.to_u @ v, self.to_v @ v
        for k, name in enumerate(self.names):
            _covers(self.grid.u, u[k], f"{name} {SWITCHES[k]}", "Vg - Vx")
            _covers(self.grid.v, w[k], f"{name} {SWITCHES[k]}", "Vy - Vx")
        for plate, state in zip(self.plates, (phase.plate_a, phase.plate_b)):
            if state != "off":
                table = self.level.driver_high if state == "high" else self.level.driver_low
                table.covers(v[self.vpv], v[plate])
        if phase.reuse:
            self.level.reuse_a.covers(v[self.plates[0]], v[self.plates[1]])
        self.level.iso.covers(v[self.vcore] - self.level.vout)

    # The state is the node voltages, the source's own nodes, then the charge into VOUT and the
    # charge from the source since the start of the period.
    def derivative(self, t, state, phase):
        v, own = state[:self.size], state[self.size:self.size + self.own]
        current, _, into_vout, _ = self.currents(v, phase)
        into_vpv, _, _ = self.source.into_vpv(v[self.vpv], own)
        current[self.vpv] += into_vpv
        own_rate = self.source.own_rate(v[self.vpv], own)[0]
        return np.concatenate([self.inverse @ current, own_rate, [into_vout, into_vpv]])

    def jacobian(self, t, state, phase):
        v, own = state[:self.size], state[self.size:self.size + self.own]
        _, nodes, _, iso_slope = self.currents(v, phase)
        _, d_vpv, d_own = self.source.into_vpv(v[self.vpv], own)
        nodes[self.vpv, self.vpv] += d_vpv
        _, rate_vpv, rate_own = self.source.own_rate(v[self.vpv], own)

        n, m = self.size, self.own
        full = np.zeros((n + m + 2, n + m + 2))
        full[:n, :n] = self.inverse @ nodes
        full[:n, n:n + m] = np.outer(self.inverse[:, self.vpv], d_own)
        full[n:n + m, self.vpv] = rate_vpv
        full[n:n + m, n:n + m] = rate_own
        full[n + m, self.vcore] = iso_slope
        full[n + m + 1, self.vpv] = d_vpv
        full[n + m + 1, n:n + m] = d_own
        return full

    def tolerance(self):
        """Absolute tolerance: 0.1 uV on voltages, 1e-19 C on the two charges."""
        return np.concatenate([np.full(self.size + self.own, 1e-7), [1e-19, 1e-19]])


def run_phases(circuit, state, phases, trace=False):
    """One period, phase by phase; returns the state at its end (and the trace if asked)."""
    times, states = [], []
    start = 0.0
    for phase in phases:
        if phase.duration <= 0:
            continue
        solution = solve_ivp(circuit.derivative, (start, start + phase.duration), state, method="BDF",
                             jac=circuit.jacobian, args=(phase,), rtol=1e-5, atol=circuit.tolerance(),
                             first_step=min(1e-10, phase.duration / 10))
        if not solution.success:
            raise ModelError(f"integration failed: {solution.message}")
        circuit.covers(solution.y, phase)
        state = solution.y[:, -1]
        if trace:
            times.append(solution.t)
            states.append(solution.y)
        start += phase.duration
    if trace:
        return state, np.concatenate(times), np.concatenate(states, axis=1)
    return state


@dataclass
class Operating:
    """The periodic steady state at one VOUT."""
    vout: float
    iout_gross: float           # into VOUT through the isolation switch, A
    iout: float                 # less the clock-path current, A
    ipv: float                  # from the source, A
    vpv_mean: float
    efficiency: float           # IOUT VOUT / (IPV VSRC), where the source is a held voltage
    cycles: int
    state: np.ndarray


def start_state(source, vout, vpv):
    """DC nodes at their stage levels and flying nodes at their low-phase levels."""
    step = (vout - vpv) / 3
    levels = {"VPV": vpv, "D1": vpv + step, "D2": vpv + 2 * step, "VCORE": vout,
              "A1": vpv, "B1": vpv, "A2": vpv + step, "B2": vpv + step, "A3": vpv + 2 * step,
              "B3": vpv + 2 * step, "A4": vout, "B4": vout, "BPA": 0.0, "BPB": 0.0}
    return np.concatenate([[levels[name] for name in NODES], source.start(), [0.0, 0.0]])


def steady(pump, level, source, reuse=True, max_cycles=400, tolerance=1e-4, state=None):
    """Periods until the node voltages repeat within 10 uV and the output charge of two
    successive periods agrees within `tolerance`."""
    circuit = Circuit(pump, level, source)
    phases = schedule(level, pump.period, reuse)
    if state is None:
        state = start_state(source, level.vout, source.open_circuit_voltage())
    nodes = len(NODES) + len(source.nodes)
    previous = None
    for cycle in range(1, max_cycles + 1):
        begin = state.copy()
        begin[-2:] = 0.0
        state = run_phases(circuit, begin, phases)
        charge = state[-2]
        settled = np.max(np.abs(state[:nodes] - begin[:nodes])) < 1e-5
        if settled and previous is not None and abs(charge - previous) <= tolerance * max(abs(charge), 1e-15):
            break
        previous = charge
    else:
        raise ModelError(f"no periodic steady state within {max_cycles} periods")
    return _operating(circuit, phases, state, cycle)


def _operating(circuit, phases, state, cycles):
    pump, level, source = circuit.pump, circuit.level, circuit.source
    begin = state.copy()
    begin[-2:] = 0.0
    end, times, trace = run_phases(circuit, begin, phases, trace=True)
    iout_gross = end[-2] / pump.period
    ipv = end[-1] / pump.period
    iout = iout_gross - level.clock_charge / pump.period
    vpv_mean = np.trapezoid(trace[circuit.vpv], times) / pump.period
    # against the held voltage, as the benches count it; a photodiode has no such figure
    efficiency = float("nan")
    if isinstance(source, TheveninSource) and ipv > 0 and iout > 0:
        efficiency = iout * level.vout / (ipv * source.voltage)
    return Operating(level.vout, iout_gross, iout, ipv, vpv_mean, efficiency, cycles, end)


def trace_period(pump, level, source, state, reuse=True):
    """Times and node voltages over one period from `state`."""
    circuit = Circuit(pump, level, source)
    begin = state.copy()
    begin[-2:] = 0.0
    _, times, trace = run_phases(circuit, begin, schedule(level, pump.period, reuse), trace=True)
    return times, trace
