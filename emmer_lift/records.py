import math
from dataclasses import replace

import numpy as np

from .measure import STEADY_COLUMNS, clock_edges, cumulative, load_table
from .model import NODES, ModelError, Photodiode, Pump, steady, trace_period

STORAGE = 1e-9                  # F
LEVEL_VOUTS = (0.5, 0.7, 0.9, 1.0, 1.15, 1.3, 1.45, 1.6)
FREQUENCIES = (50e3, 100e3, 200e3, 400e3, 800e3, 1.6e6)
WIDTH_FACTORS = (0.25, 0.5, 1.0, 2.0)
OPEN_CIRCUIT_VOLTAGES = (0.35, 0.375, 0.40, 0.425, 0.45, 0.475, 0.50)


# RISE OF A 1 NF STORAGE
# The storage moves a few mV a period, against pump nodes that settle within about ten periods,
# so the rise is taken quasi-static: the model's periodic current at each VOUT of a grid, then
# t = integral of C dV / I.

def rise(pump, level_of, source, start_vout, stop_vout, storage=STORAGE, clock_from_storage=True, step=0.05):
    """Times at which the storage passes each VOUT of a grid from start to stop.

    From empty the clock path cannot run from the storage; there its charge is left out, as if
    the cold-start pump supplied it."""
    vouts = np.unique(np.concatenate([np.arange(start_vout, stop_vout, step), [stop_vout]]))
    currents, state = [], None
    for vout in vouts:
        level = level_of(vout)
        operating = steady(pump, level, source, state=state)
        state = operating.state
        currents.append(operating.iout if clock_from_storage else operating.iout_gross)
    currents = np.array(currents)
    if np.any(currents <= 0):
        raise ModelError(f"the storage stops rising at {vouts[np.argmax(currents <= 0)]:.4g} V")
    inverse = storage / currents
    times = np.concatenate([[0.0], np.cumsum(np.diff(vouts) * (inverse[1:] + inverse[:-1]) / 2)])
    return times, vouts, currents


def frozen(level):
    """A clock level held at its own VOUT's values whatever the storage voltage."""
    return lambda vout: replace(level, vout=vout)


# RIPPLE

def ripple(times, charge, period, storage=STORAGE):
    """Peak-to-peak voltage on the storage over one period when a constant load takes the mean."""
    deviation = charge - charge[-1] * (times - times[0]) / period
    return float(np.ptp(deviation) / storage)


def transistor_ripple(directory, settle=15, storage=STORAGE):
    """The same from the steady bench's net current, over its last whole period."""
    table = load_table(directory / "steady.dat", STEADY_COLUMNS)
    time, current = table["time"], table["iout"]
    edges = clock_edges(time, table["clk"])
    if len(edges) < settle + 2:
        raise ModelError(f"steady record has {len(edges)} clock edges")
    start, stop = edges[-2], edges[-1]
    inside = (time >= start) & (time <= stop)
    return ripple(time[inside], cumulative(time[inside], current[inside]), stop - start, storage)


# SLOW-SWITCHING BOUNDARY
# In the slow-switching limit every transfer completes, so the charge a period is independent of
# the clock; past the boundary it falls as the switches run out of time. The neighbour-gated
# switches conduct better as VOUT rises, so the slope of IOUT against VOUT is no measure of the
# output resistance here, and the charge a period at VOUT 1.15 V is used instead.

def with_period(level, base_period, period):
    """Gaps and P3 are delays of the generator: only the drive pulses stretch with the period."""
    fixed = base_period / 2 - level.drive_time
    if period / 2 <= fixed:
        raise ModelError(f"period {period:.4g} s leaves no drive time")
    return replace(level, drive_time=period / 2 - fixed, clock_charge=0.0)


def scaled_pump(pump, factor, period):
    tables = {key: table.scaled(factor) for key, table in pump.switch_tables.items()}
    return Pump(tables, pump.caps, pump.parasitic, pump.coupling, period)


def boundary(pump, level, source, frequencies=FREQUENCIES, factors=WIDTH_FACTORS):
    """Gross charge a period at each clock and switch width."""
    rows = []
    for factor in factors:
        for frequency in sorted(frequencies):
            period = 1 / frequency
            row = {"width_factor": factor, "frequency_hz": frequency}
            try:
                operating = steady(scaled_pump(pump, factor, period), with_period(level, pump.period, period), source)
                row["charge_pc"] = operating.iout_gross * period * 1e12
            except ModelError as error:
                row["error"] = str(error)
            rows.append(row)
    return rows


def shares(rows, factor):
    """(clock, charge a period over the most charge a period at that width), by clock.

    At ff_hot reverse leakage lowers the charge at slow clocks too, so the reference is the
    plateau's top, not the slowest clock."""
    points = sorted((row["frequency_hz"], row["charge_pc"]) for row in rows
                    if row["width_factor"] == factor and "charge_pc" in row)
    most = max((charge for _, charge in points), default=0.0)
    if most <= 0:
        return []
    return [(frequency, charge / most) for frequency, charge in points]


def boundary_frequency(rows, factor, share=1 / math.sqrt(2)):
    """Clock above the plateau at which the charge a period falls to `share` of its top."""
    points = shares(rows, factor)
    if not points:
        return float("nan")
    top = max(range(len(points)), key=lambda k: points[k][1])
    for (f0, s0), (f1, s1) in zip(points[top:], points[top + 1:]):
        if s0 > share >= s1:
            weight = (s0 - share) / (s0 - s1)
            return math.exp(math.log(f0) + weight * (math.log(f1) - math.log(f0)))
    return float("nan")


# PHOTODIODE SAG

def photocurrent_for(junction, open_circuit_voltage):
    """The photocurrent that holds the junction at `open_circuit_voltage` unloaded."""
    return float(Photodiode(photocurrent=0.0, **junction).junction(open_circuit_voltage)[0])


def sag(pump, level, junction, open_circuit_voltages=OPEN_CIRCUIT_VOLTAGES):
    """VPV under the pump's load at each open-circuit voltage of the photodiode."""
    rows = []
    for voltage in open_circuit_voltages:
        diode = Photodiode(photocurrent=photocurrent_for(junction, voltage), **junction)
        row = {"photocurrent_ua": diode.photocurrent * 1e6, "voc_v": diode.open_circuit_voltage()}
        try:
            operating = steady(pump, level, diode)
        except ModelError as error:
            rows.append(row | {"error": str(error)})
            continue
        times, trace = trace_period(pump, level, diode, operating.state)
        vpv = trace[NODES.index("VPV")]
        rows.append(row | {"vpv_mean_v": operating.vpv_mean, "vpv_min_v": float(vpv.min()),
                           "iout_ua": operating.iout * 1e6, "ipv_ua": operating.ipv * 1e6})
    return rows
