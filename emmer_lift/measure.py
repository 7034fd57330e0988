import argparse
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

SEQUENCER_COLUMNS = ("en", "ready", "iso_on", "vout")
STEADY_COLUMNS = ("clk", "vsrc", "vpv", "ipv", "iout", "iclk", "vout", "vck",
                  "p3", "gh_a", "gl_a", "gh_b", "gl_b", "cs_ck", "en", "ready", "iso_on")
REUSE_COLUMNS = ("clk", "ipv", "iout") + SEQUENCER_COLUMNS
WAKE_COLUMNS = ("clk", "en", "iout", "ready")
ISOLATION_COLUMNS = ("vcore", "vout", "iso_on")
PDOWN_COLUMNS = ("clk", "ivout", "iseq", "vck", "pon", "iso_on", "vout")
CORE_COLUMNS = ("clk", "ipv", "iout")
RUNT_COLUMNS = ("clk", "ckg", "en", "pon")
VOK_COLUMNS = ("vout", "vok", "stop", "vidle", "idet")
VOK_RAMPS_COLUMNS = ("vout", "vok", "stop", "drain")
COLD_RISE_COLUMNS = ("vout", "vout_ok", "ready")
VOK_DIP_COLUMNS = ("vout", "vok", "stop", "dip")
VOK_HELD_COLUMNS = ("vout", "vok", "stop", "hold")
BROWNOUT_COLUMNS = ("vout", "vout_ok", "ready", "en", "reset_n", "pon", "stop", "load")
COLDSTART_COLUMNS = ("cs_ck", "stop", "vpv", "ipv", "iring", "idrive", "iout", "steps")
COLD_START_OUTPUT = ("cs_ivout",)
BACKFLOW_COLUMNS = ("clk", "en", "vout", "vpv", "iso_on", "stop", "cs_ck", "cs_ivout", "steps")
GATES = ("gh_a", "gl_a", "gh_b", "gl_b")
FINAL_CYCLES = 5                # wake-up: cycles averaged for ifinal
RUNT_FRACTION = 0.4             # a CKG pulse shorter than this part of the clock period is a runt
EDGE_WINDOW = 10e-9             # s: EN crossing this close to a CLK edge may be caught on either side of it
LOGIC_FLOOR = 0.1               # V: below this VOUT no output on VOUT is read as a logic level
COLD_SETTLE = 25                # coldstart: ring periods skipped while the pump fills from empty
FALSE_HIGH_BELOW = 0.9          # V: below this VOUT, VOUT_OK and STOP must stay low
IDLE_SETTLED = 1e-3             # V: the detector copy's supply may move this much in its window
BACKFLOW_CYCLES = 5             # backflow: last whole clock cycles averaged
RING_BEFORE_STOP = 20           # backflow: fewest ring periods before STOP rises

# SEQUENCER COUNT
# rtl/wake_seq.sv: EN passes two synchroniser flops and PON follows on the next rising edge of
# CLK, both ways. The count then reaches WAKE_CYCLES = 20 on the 20 edges after PON, and the edge
# after those sets READY. The whole-macro benches raise EN 2 us before a rising edge of CLK, far
# from the flops' setup windows, so READY follows the same counted edge in every record.
PON_EDGE = 2 + 1                # rising edges of CLK from an edge of EN to the one that moves PON
READY_EDGE = PON_EDGE + 20 + 1  # rising edges of CLK from EN to the one that sets READY


class MeasureError(Exception):
    """Bench data from which no figure can be given."""


# TABLES

def _number(field, where):
    try:
        return float(field)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {field!r}") from None


def load_table(path, columns=()):
    """Columns of a wrdata file (`set wr_singlescale`, `set wr_vecnames`) by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not 'time'")
    # ngspice writes a complex vector as two columns under one name.
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated column {', '.join(repeated)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
    values = np.array([[_number(field, f"{path}:{number}") for field in fields]
                       for number, fields in rows])
    bad = np.argwhere(~np.isfinite(values))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path}:{rows[row][0]}: {names[column]} is {rows[row][1][column]}")
    steps = np.flatnonzero(np.diff(values[:, 0]) <= 0)
    if len(steps):
        raise MeasureError(f"{path}:{rows[steps[0] + 1][0]}: time does not increase")

    return {name: values[:, index] for index, name in enumerate(names)}


# CROSSINGS

def _crossings(time, signal, level, rising):
    high = signal >= level
    changes = np.flatnonzero(high[1:] != high[:-1])
    k = changes[high[changes + 1] == rising]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def rising_crossings(time, signal, level):
    return _crossings(time, signal, level, True)


def falling_crossings(time, signal, level):
    return _crossings(time, signal, level, False)


def clock_edges(time, clock):
    """Rising crossings of the clock through half its maximum."""
    return rising_crossings(time, clock, clock.max() / 2)


def high_spans(time, signal, level):
    """Starts and stops of the spans at or above level; a span open at an end of the record stops there."""
    starts = rising_crossings(time, signal, level)
    stops = falling_crossings(time, signal, level)
    if signal[0] >= level:
        starts = np.concatenate(([time[0]], starts))
    if signal[-1] >= level:
        stops = np.concatenate((stops, [time[-1]]))
    return starts, stops


def edge_rate(time, signal, level, start, stop):
    """Rising crossings of the signal through level per second, between start and stop."""
    rises = rising_crossings(time, signal, level)
    return np.count_nonzero((rises >= start) & (rises < stop)) / (stop - start)


def pulse_widths(time, signal, level):
    """Widths of the high and of the low pulses between the first and the last crossing of level."""
    starts, stops = high_spans(time, signal, level)
    whole = (starts > time[0]) & (stops < time[-1])
    return stops[whole] - starts[whole], starts[1:] - stops[:-1]


def logic_high(output, supply):
    """1 where an output on the supply rail is above half of it, and the rail above LOGIC_FLOOR."""
    return ((output > supply / 2) & (supply > LOGIC_FLOOR)).astype(float)


# INTEGRALS

def cumulative(time, signal):
    """Trapezoid integral of the sampled signal from the first sample to each sample."""
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))


def _primitive(time, signal, points):
    area = cumulative(time, signal)
    k = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    step = points - time[k]
    value = signal[k] + (signal[k + 1] - signal[k]) * step / (time[k + 1] - time[k])
    return area[k] + step * (signal[k] + value) / 2


def integral(time, signal, start, stop):
    """Trapezoid integral of the sampled signal from start to stop, both inside the record."""
    low, high = _primitive(time, signal, np.array([start, stop], dtype=float))
    return high - low


def mean_between(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def crop(time, signal, start, stop):
    """Samples between start and stop, with the signal interpolated at both ends."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], signal[inside], [ends[1]])))


# CYCLES

def _check_edges(edges):
    if len(edges) == 0:
        raise MeasureError("no clock edge")
    if len(edges) < 2:
        raise MeasureError("record shorter than one whole clock cycle")


def cycle_means(time, signal, edges):
    """Mean of the signal over each window between consecutive clock rising edges."""
    edges = np.asarray(edges, dtype=float)
    _check_edges(edges)
    return np.diff(_primitive(time, signal, edges)) / np.diff(edges)


def cycle_window(edges, settle=0, min_cycles=5):
    """Start and stop of all whole cycles after the first `settle`."""
    _check_edges(edges)
    count = max(len(edges) - 1 - settle, 0)
    if count < min_cycles:
        raise MeasureError(f"{count} whole cycles after the first {settle}, need {min_cycles}")
    return edges[settle], edges[-1]


def last_cycles(edges, count):
    """Start and stop of the last `count` whole cycles."""
    return cycle_window(edges, max(len(edges) - 1 - count, 0), count)


def window_mean(time, signal, edges, settle=0, min_cycles=5):
    return mean_between(time, signal, *cycle_window(edges, settle, min_cycles))


# FIGURES

def efficiency_pct(iout, vout, ipv, vpv):
    power_in = ipv * vpv
    if power_in <= 0:
        raise MeasureError(f"input power not positive: {power_in:.6g} W")
    return 100 * iout * vout / power_in


def charge_ratio(time, ipv, iout, edges, settle=0, min_cycles=5):
    """Input charge per unit output charge over the whole cycles after `settle`."""
    start, stop = cycle_window(edges, settle, min_cycles)
    charge_out = integral(time, iout, start, stop)
    if charge_out <= 0:
        raise MeasureError(f"output charge not positive: {charge_out:.6g} C")
    return integral(time, ipv, start, stop) / charge_out


def reuse_gain_pct(ratio_on, ratio_off):
    if ratio_off <= 0:
        raise MeasureError(f"input charge per output charge without reuse not positive: {ratio_off:.6g}")
    return 100 * (ratio_off - ratio_on) / ratio_off


def wake_edges(time, clock, enable):
    """Clock rising edges at or after the first rising crossing of EN through half its maximum."""
    rises = rising_crossings(time, enable, enable.max() / 2)
    if len(rises) == 0:
        raise MeasureError("EN never rises")
    edges = clock_edges(time, clock)
    return edges[edges >= rises[0]]


def enable_rise(time, enable):
    """EN's first rising crossing through half its maximum."""
    rises = rising_crossings(time, enable, enable.max() / 2)
    if len(rises) == 0:
        raise MeasureError("EN never rises")
    return rises[0]


def flag_rise(time, enable, flag, name):
    """The first rising crossing of a flag through half its maximum after EN's."""
    start = enable_rise(time, enable)
    flags = rising_crossings(time, flag, flag.max() / 2)
    flags = flags[flags > start]
    if len(flags) == 0:
        raise MeasureError(f"{name} never rises after EN")
    return flags[0]


def flag_cycles(time, clock, enable, flag, name):
    """Clock periods from EN's rising crossing to the flag's, each through half its maximum."""
    start = enable_rise(time, enable)
    rise = flag_rise(time, enable, flag, name)
    edges = clock_edges(time, clock)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    return (rise - start) / np.mean(np.diff(edges))


def ready_cycles(time, clock, enable, ready):
    return flag_cycles(time, clock, enable, ready, "READY")


def wake_charge(time, enable, current):
    """Charge drawn from VOUT after EN's rising crossing: the most negative running integral of
    the net current into VOUT, as a magnitude, and 0 where it never goes negative."""
    start = enable_rise(time, enable)
    running = cumulative(*crop(time, current, start, time[-1]))
    return max(0.0, -running.min())


def isolation_margins(time, enable, iso_on, vcore, vout):
    """Largest VCORE - VOUT from EN's rising crossing to ISO_ON's, and VCORE - VOUT at ISO_ON's."""
    start = enable_rise(time, enable)
    stop = flag_rise(time, enable, iso_on, "ISO_ON")
    window_time, over = crop(time, vcore - vout, start, stop)
    return over.max(), over[-1]


def edges_before(time, clock, enable, flag, name):
    """Rising edges of CLK from EN's rising crossing to the flag's first one after it."""
    rise = flag_rise(time, enable, flag, name)
    edges = wake_edges(time, clock, enable)
    return int(np.count_nonzero(edges < rise))


def check_ready(time, clock, enable, ready):
    """Refuses a record whose READY does not rise on the sequencer's counted edge."""
    count = edges_before(time, clock, enable, ready, "READY")
    if count != READY_EDGE:
        raise MeasureError(f"READY rises after rising edge {count} of CLK from EN, not {READY_EDGE}: "
                           "the sequencer miscounted")


def check_pon(time, clock, enable, pon):
    """Refuses a record whose PON does not follow each edge of EN on the PON_EDGE-th rising edge
    of CLK after it, or one edge either side where EN crosses within EDGE_WINDOW of a CLK edge."""
    edges = clock_edges(time, clock)
    for rising, word in ((True, "rise"), (False, "fall")):
        crossings = _crossings(time, enable, enable.max() / 2, rising)
        moves = _crossings(time, pon, pon.max() / 2, rising)
        for crossing in crossings:
            after = moves[moves > crossing]
            if len(after) == 0:
                raise MeasureError(f"PON does not {word} after EN's {word} at {crossing * 1e6:.4g} us")
            count = int(np.count_nonzero((edges > crossing) & (edges < after[0])))
            allowed = {PON_EDGE}
            if len(edges) and np.min(np.abs(edges - crossing)) < EDGE_WINDOW:
                allowed = {PON_EDGE - 1, PON_EDGE, PON_EDGE + 1}
            if count not in allowed:
                raise MeasureError(f"PON {word}s after rising edge {count} of CLK from EN's {word} at "
                                   f"{crossing * 1e6:.4g} us, not {PON_EDGE}: the synchroniser misread")


def check_level(time, signal, supply, start, stop, name, high):
    """Refuses a record whose flag on the supply leaves its level anywhere from start to stop."""
    window_time, level = crop(time, logic_high(signal, supply), start, stop)
    wrong = np.flatnonzero(level != high)
    if len(wrong):
        state = "low" if high else "high"
        raise MeasureError(f"{name} {state} at {window_time[wrong[0]] * 1e6:.4g} us, "
                           f"inside the window {start * 1e6:.4g} to {stop * 1e6:.4g} us")


def check_sequencer(table, start, stop):
    """READY on its counted edge and ISO_ON high through the window: the pump was connected."""
    time = table["time"]
    check_ready(time, table["clk"], table["en"], table["ready"])
    check_level(time, table["iso_on"], table["vout"], start, stop, "ISO_ON", True)


def settle_cycle(currents, reference, hold=5, fraction=0.9):
    """Cycles to settle: i + 1, with i the first window from which the current stays at or above
    fraction * reference to the end of the record, for at least `hold` windows.

    currents[0] is window 0, between the first two clock rising edges at or after EN's rising crossing.
    """
    if reference <= 0:
        raise MeasureError(f"reference current not positive: {reference:.6g} A")
    below = np.flatnonzero(np.asarray(currents) < fraction * reference)
    first = below[-1] + 1 if len(below) else 0
    held = len(currents) - first
    if held < hold:
        raise MeasureError(f"never settles: at or above {100 * fraction:g} % of {reference:.6g} A "
                           f"for the last {held} cycles, need {hold}")
    return int(first) + 1


def gap_min(time, p3, gates, level):
    """Smallest separation between the spans of p3 and of any gate at or above level.

    On a rise of p3 it is the time since the latest fall of a gate, on a fall of p3 the time to
    the earliest rise of a gate; negative where they overlap, by the least shift that parts them.
    """
    if len(rising_crossings(time, p3, level)) + len(falling_crossings(time, p3, level)) == 0:
        raise MeasureError(f"p3 never crosses {level:.6g} V")
    p3_starts, p3_stops = high_spans(time, p3, level)
    spans = [high_spans(time, gate, level) for gate in gates]
    gate_starts = np.concatenate([starts for starts, _ in spans])
    gate_stops = np.concatenate([stops for _, stops in spans])
    if len(gate_starts) == 0:
        raise MeasureError(f"no output-stage gate reaches {level:.6g} V")
    separation = np.maximum(p3_starts[:, None] - gate_stops[None, :],
                            gate_starts[None, :] - p3_stops[:, None])
    return separation.min()


# BENCHES

@contextmanager
def _about(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def steady(directory, settle=15, min_cycles=5, frac=0.1):
    path = directory / "steady.dat"
    table = load_table(path, STEADY_COLUMNS + COLD_START_OUTPUT)
    with _about(path):
        time = table["time"]
        start, stop = cycle_window(clock_edges(time, table["clk"]), settle, min_cycles)
        check_sequencer(table, start, stop)
        mean = {name: mean_between(time, table[name], start, stop)
                for name in ("iout", "ipv", "iclk", "vout", "vsrc", "vck", "cs_ivout")}
        eff = efficiency_pct(mean["iout"], mean["vout"], mean["ipv"], mean["vsrc"])

        window_time, vpv = crop(time, table["vpv"], start, stop)
        p3 = crop(time, table["p3"], start, stop)[1]
        gates = [crop(time, table[name], start, stop)[1] for name in GATES]
        gap = gap_min(window_time, p3, gates, frac * mean["vck"])

        # the cold-start ring must stay stopped while the main pump runs
        ring = edge_rate(time, table["cs_ck"], mean["vsrc"] / 2, start, stop)

    return {
        "iout_ua": mean["iout"] * 1e6,
        "ipv_ua": mean["ipv"] * 1e6,
        "iclk_ua": mean["iclk"] * 1e6,
        "eff_pct": eff,
        "vpv_min_v": vpv.min(),
        "gap_min_ns": gap * 1e9,
        "cs_freq_khz": ring / 1e3,
        "cs_ivout_na": mean["cs_ivout"] * 1e9,
    }


def core(directory, settle=15, min_cycles=5):
    path = directory / "core.dat"
    table = load_table(path, CORE_COLUMNS)
    with _about(path):
        edges = clock_edges(table["time"], table["clk"])
        return {name + "_ua": window_mean(table["time"], table[name], edges, settle, min_cycles) * 1e6
                for name in ("iout", "ipv")}


def reuse(directory, settle=15, min_cycles=5):
    ratios = {}
    for case in ("on", "off"):
        path = directory / f"reuse_{case}.dat"
        table = load_table(path, REUSE_COLUMNS)
        with _about(path):
            time = table["time"]
            edges = clock_edges(time, table["clk"])
            check_sequencer(table, *cycle_window(edges, settle, min_cycles))
            ratios[case] = charge_ratio(time, table["ipv"], table["iout"], edges, settle, min_cycles)
    return {
        "ratio_on": ratios["on"],
        "ratio_off": ratios["off"],
        "gain_pct": reuse_gain_pct(ratios["on"], ratios["off"]),
    }


def wakeup(directory, settle=15, min_cycles=5, hold=5):
    path = directory / "wake_ref.dat"
    table = load_table(path, ("clk", "iout") + SEQUENCER_COLUMNS)
    with _about(path):
        edges = clock_edges(table["time"], table["clk"])
        check_sequencer(table, *cycle_window(edges, settle, min_cycles))
        reference = window_mean(table["time"], table["iout"], edges, settle, min_cycles)

    path = directory / "wake.dat"
    table = load_table(path, WAKE_COLUMNS + ISOLATION_COLUMNS + COLD_START_OUTPUT)
    with _about(path):
        time = table["time"]
        edges = wake_edges(time, table["clk"], table["en"])
        final_window = last_cycles(edges, FINAL_CYCLES)
        check_sequencer(table, *final_window)
        cycles = settle_cycle(cycle_means(time, table["iout"], edges), reference, hold)
        final = mean_between(time, table["iout"], *final_window)
        cold_start = mean_between(time, table["cs_ivout"], *final_window)
        ready = ready_cycles(time, table["clk"], table["en"], table["ready"])
        charge = wake_charge(time, table["en"], table["iout"])
        isolation = flag_cycles(time, table["clk"], table["en"], table["iso_on"], "ISO_ON")
        over_max, over_at_iso = isolation_margins(time, table["en"], table["iso_on"], table["vcore"],
                                                  table["vout"])

    return {"cycles": cycles, "iref_ua": reference * 1e6, "ifinal_ua": final * 1e6,
            "ready_cycles": ready, "iso_cycles": isolation, "wake_charge_pc": charge * 1e12,
            "vcore_over_vout_max_v": over_max, "vcore_over_vout_at_iso_v": over_at_iso,
            "cs_ivout_na": cold_start * 1e9}


def pdown(directory, cycles=10):
    path = directory / "pdown.dat"
    table = load_table(path, PDOWN_COLUMNS + COLD_START_OUTPUT)
    with _about(path):
        time = table["time"]
        start, stop = last_cycles(clock_edges(time, table["clk"]), cycles)
        for name in ("PON", "ISO_ON"):
            check_level(time, table[name.lower()], table["vout"], start, stop, name, False)
    return {
        "ivout_na": mean_between(time, table["ivout"], start, stop) * 1e9,
        "iseq_na": mean_between(time, table["iseq"], start, stop) * 1e9,
        "vck_v": mean_between(time, table["vck"], start, stop),
        "cs_ivout_na": mean_between(time, table["cs_ivout"], start, stop) * 1e9,
    }


def runt(directory):
    path = directory / "runt.dat"
    table = load_table(path, RUNT_COLUMNS)
    with _about(path):
        time, clock = table["time"], table["clk"]
        edges = clock_edges(time, clock)
        _check_edges(edges)
        shortest = RUNT_FRACTION * np.mean(np.diff(edges))
        high, low = pulse_widths(time, table["ckg"], clock.max() / 2)
        if len(high) == 0:
            raise MeasureError("CKG makes no whole pulse")
        check_pon(time, clock, table["en"], table["pon"])
    return {"runt_pulses": int(np.sum(high < shortest) + np.sum(low < shortest)),
            "ckg_pulses": len(high)}


def half_rail_edges(time, vout, signal):
    """Rising and falling crossings of signal through vout / 2."""
    difference = signal - vout / 2
    return rising_crossings(time, difference, 0.0), falling_crossings(time, difference, 0.0)


def marker_start(time, marker, name):
    """Time at which a bench's 0/1 V marker first rises through 0.5 V; refuse a record without one."""
    starts = rising_crossings(time, marker, 0.5)
    if len(starts) == 0:
        raise MeasureError(f"the {name} marker never rises through 0.5 V")
    return starts[0]


def vok_thresholds(time, vout, vok):
    """VOUT at the first rise of VOUT_OK while VOUT climbs, and at its first fall once VOUT descends."""
    rises, falls = half_rail_edges(time, vout, vok)
    peak = time[np.argmax(vout)]
    rises = rises[rises <= peak]
    if len(rises) == 0:
        raise MeasureError("VOUT_OK never rises through VOUT/2 while VOUT climbs")
    falls = falls[falls > peak]
    if len(falls) == 0:
        raise MeasureError("VOUT_OK never falls through VOUT/2 while VOUT descends")
    return np.interp(rises[0], time, vout), np.interp(falls[0], time, vout)


def false_highs(vout, vok, stop, below=FALSE_HIGH_BELOW):
    """Samples with VOUT below `below` and VOUT_OK or STOP above VOUT / 2."""
    high = (vok > vout / 2) | (stop > vout / 2)
    return int(np.sum((vout < below) & high))


def vok(directory):
    path = directory / "vok.dat"
    table = load_table(path, VOK_COLUMNS)
    with _about(path):
        time, vout = table["time"], table["vout"]
        rise, fall = vok_thresholds(time, vout, table["vok"])

        # the copy's current over the second half of the record, once its supply holds still
        first, last = (time[0] + time[-1]) / 2, time[-1]
        supply = crop(time, table["vidle"], first, last)[1]
        if np.ptp(supply) > IDLE_SETTLED:
            raise MeasureError(f"detector copy's supply moves {np.ptp(supply):.6g} V in the second half")
        idle = mean_between(time, table["idet"], first, last)

    return {
        "vok_rise_v": rise,
        "vok_fall_v": fall,
        "vok_hysteresis_v": rise - fall,
        "vok_false_high": false_highs(vout, table["vok"], table["stop"]),
        "idet_na": idle * 1e9,
    }


def vok_ramps(directory):
    """VOUT at VOUT_OK's rise on the climb, at its fall and STOP's fall in the drain, and its edge count."""
    path = directory / "vok_ramps.dat"
    table = load_table(path, VOK_RAMPS_COLUMNS)
    with _about(path):
        time, vout = table["time"], table["vout"]
        start = marker_start(time, table["drain"], "drain")

        rises, falls = half_rail_edges(time, vout, table["vok"])
        climb = rises[rises <= time[np.argmax(vout)]]
        if len(climb) == 0:
            raise MeasureError("VOUT_OK never rises through VOUT/2 while VOUT climbs")
        early = falls[falls < start]
        if len(early):
            raise MeasureError(f"VOUT_OK falls at VOUT {np.interp(early[0], time, vout):.4g} V "
                               "before the drain starts")
        drain = falls[falls > start]
        if len(drain) == 0:
            raise MeasureError("VOUT_OK never falls through VOUT/2 in the drain")
        again = rises[rises > drain[0]]
        if len(again):
            raise MeasureError(f"VOUT_OK rises again at VOUT {np.interp(again[0], time, vout):.4g} V "
                               "after its fall in the drain")

        stops = half_rail_edges(time, vout, table["stop"])[1]
        stops = stops[stops > start]
        if len(stops) == 0:
            raise MeasureError("STOP never falls through VOUT/2 in the drain")

    return {
        "vok_rise_start_v": np.interp(climb[0], time, vout),
        "vok_fall_drain_v": np.interp(drain[0], time, vout),
        "stop_fall_drain_v": np.interp(stops[0], time, vout),
        "vok_ramp_edges": len(rises) + len(falls),
    }


def cold_rise(directory):
    path = directory / "cold_rise.dat"
    table = load_table(path, COLD_RISE_COLUMNS)
    with _about(path):
        time, vout = table["time"], table["vout"]
        ok = logic_high(table["vout_ok"], vout)
        rises = rising_crossings(time, ok, 0.5)
        if len(rises) == 0:
            raise MeasureError("VOUT_OK never rises")
        start = rises[0]
        falls = falling_crossings(time, ok, 0.5)
        ready = rising_crossings(time, logic_high(table["ready"], vout), 0.5)
        ready = ready[ready > start]
        if len(ready) == 0:
            raise MeasureError("READY never rises after VOUT_OK")
    return {
        "t_ok_ms": start * 1e3,
        "vout_at_ok_v": float(np.interp(start, time, vout)),
        "t_ready_ms": ready[0] * 1e3,
        "vok_falls": int(np.count_nonzero(falls > start)),
        "vout_end_v": vout[-1],
    }


def vok_dip(directory):
    """VOUT_OK through a dip of a held VOUT: its falls after its first rise, the least VOUT_OK / VOUT
    from the dip's start to the end of the record, VOUT at the dip's start and at its floor."""
    path = directory / "vok_dip.dat"
    table = load_table(path, VOK_DIP_COLUMNS)
    with _about(path):
        time, vout = table["time"], table["vout"]
        rises, falls = half_rail_edges(time, vout, table["vok"])
        if len(rises) == 0:
            raise MeasureError("VOUT_OK never rises through VOUT/2")
        start = marker_start(time, table["dip"], "dip")
        if rises[0] >= start:
            raise MeasureError(f"VOUT_OK first rises at {rises[0] * 1e3:.6g} ms, not before the dip "
                               f"at {start * 1e3:.6g} ms")
        window_time, window_vout = crop(time, vout, start, time[-1])
        if window_vout.min() <= LOGIC_FLOOR:
            raise MeasureError(f"VOUT at {window_vout.min():.4g} V after the dip starts, no logic level")
        ratio = crop(time, table["vok"], start, time[-1])[1] / window_vout
    return {
        "vok_dip_falls": int(np.count_nonzero(falls > rises[0])),
        "vok_dip_ratio_min": ratio.min(),
        "vok_dip_level_v": float(np.interp(start, time, vout)),
        "vok_dip_floor_v": window_vout.min(),
    }


def vok_held(directory):
    """VOUT_OK and STOP from the top of a rise past V_on through the descent to a held VOUT and the
    hold: the samples of that window in which either is not above VOUT / 2, the least VOUT_OK / VOUT
    and the least VOUT there."""
    path = directory / "vok_held.dat"
    table = load_table(path, VOK_HELD_COLUMNS)
    with _about(path):
        time, vout, hold = table["time"], table["vout"], table["hold"]
        start = marker_start(time, hold, "hold")
        rises = half_rail_edges(time, vout, table["vok"])[0]
        if len(rises) == 0 or rises[0] >= start:
            raise MeasureError("VOUT_OK never rises through VOUT/2 before the descent")

        inside = (time >= start) & (hold < 1.5)
        low = (table["vok"] <= vout / 2) | (table["stop"] <= vout / 2)
        count = int(np.count_nonzero(low & inside))
        if count == 0 and hold[-1] < 1.5:
            raise MeasureError(f"the record ends at {time[-1] * 1e3:.6g} ms, before the hold has run "
                               "its length, with VOUT_OK and STOP high")
        if not np.any(inside):
            raise MeasureError("no sample inside the hold")
        ratio = table["vok"][inside] / vout[inside]
    return {
        "vok_held_low": count,
        "vok_held_ratio_min": ratio.min(),
        "vok_held_level_v": vout[inside].min(),
    }


def brownout(directory):
    """A load that outruns the pump on 1 nF: VOUT at the load's start, its least value and where
    VOUT_OK falls, the time from the load's end to VOUT_OK's rise again and VOUT there, the time
    from the load's end to READY's rise again, and VOUT_OK's edges over the whole record."""
    path = directory / "brownout.dat"
    table = load_table(path, BROWNOUT_COLUMNS)
    with _about(path):
        time, vout = table["time"], table["vout"]
        start = marker_start(time, table["load"], "load")
        ends = falling_crossings(time, table["load"], 0.5)
        ends = ends[ends > start]
        if len(ends) == 0:
            raise MeasureError("the load marker never falls through 0.5 V after its rise")
        end = ends[0]
        for name in ("vout_ok", "ready"):
            if np.interp(start, time, table[name] - vout / 2) <= 0:
                raise MeasureError(f"{name.upper()} not high at the load's start, {start * 1e6:.6g} us")

        rises, falls = half_rail_edges(time, vout, table["vout_ok"])
        fall = falls[falls > start]
        if len(fall) == 0:
            raise MeasureError("VOUT_OK never falls through VOUT/2 after the load starts")
        again = rises[rises > fall[0]]
        if len(again) == 0:
            raise MeasureError("VOUT_OK never rises again through VOUT/2 after its fall")
        ready = half_rail_edges(time, vout, table["ready"])[0]
        ready = ready[ready > again[0]]
        if len(ready) == 0:
            raise MeasureError("READY never rises again after VOUT_OK")
        after = crop(time, vout, start, time[-1])[1]
    return {
        "vout_load_start_v": float(np.interp(start, time, vout)),
        "vout_min_v": after.min(),
        "vout_at_vok_fall_v": float(np.interp(fall[0], time, vout)),
        "t_vok_rise_after_load_ms": (again[0] - end) * 1e3,
        "vout_at_vok_rise_v": float(np.interp(again[0], time, vout)),
        "t_ready_after_load_ms": (ready[0] - end) * 1e3,
        "vok_transitions": len(rises) + len(falls),
    }


def step_count(steps):
    """The step count that ngspice wrote beside the record, checked against its rows."""
    if np.ptp(steps) != 0:
        raise MeasureError("steps column is not one value")
    count = steps[0]
    if count != round(count) or count != len(steps):
        raise MeasureError(f"steps column says {count:.6g}, the record holds {len(steps)} rows")
    return int(count)


def ring_edges(time, ring, supply):
    """Rising crossings of the ring's output through half its supply."""
    edges = rising_crossings(time, ring - supply / 2, 0.0)
    if len(edges) == 0:
        raise MeasureError("CS_CK never rises through VPV/2: the ring never starts")
    return edges


def coldstart(directory, settle=COLD_SETTLE, min_cycles=5):
    path = directory / "coldstart.dat"
    table = load_table(path, COLDSTART_COLUMNS)
    with _about(path):
        time = table["time"]
        steps = step_count(table["steps"])
        edges = ring_edges(time, table["cs_ck"], table["vpv"])
        first, last = cycle_window(edges, settle, min_cycles)
        periods = np.count_nonzero((edges >= first) & (edges <= last)) - 1
        mean = {name: mean_between(time, table[name], first, last)
                for name in ("ipv", "iring", "idrive", "iout")}
        stop_max = crop(time, table["stop"], first, last)[1].max()
    return {
        "cs_iout_na": mean["iout"] * 1e9,
        "cs_ipv_na": mean["ipv"] * 1e9,
        "cs_ipv_ring_na": mean["iring"] * 1e9,
        "cs_ipv_drive_na": mean["idrive"] * 1e9,
        "cs_freq_khz": periods / (last - first) / 1e3,
        "cs_periods": periods,
        "cs_stop_max_v": stop_max,
        "steps": steps,
    }


def held_high(time, signal, vout, start, stop, name):
    """Refuse a window in which a signal at VOUT levels is not above VOUT / 2 throughout."""
    window_time, margin = crop(time, signal - vout / 2, start, stop)
    if margin.min() <= 0:
        raise MeasureError(f"{name} not high through the window, low at {window_time[np.argmin(margin)]:.6g} s")


def backflow(directory, cycles=BACKFLOW_CYCLES, least_periods=RING_BEFORE_STOP):
    """Current from VOUT into the cold start over the last whole clock cycles, once the ring has
    run and STOP has stopped it, with EN, ISO_ON and STOP high through the window."""
    path = directory / "backflow.dat"
    table = load_table(path, BACKFLOW_COLUMNS)
    with _about(path):
        time, vout = table["time"], table["vout"]
        steps = step_count(table["steps"])
        start, stop = last_cycles(clock_edges(time, table["clk"]), cycles)
        for name in ("en", "iso_on", "stop"):
            held_high(time, table[name], vout, start, stop, name.upper())

        # the stop that holds through the window, and the ring on either side of it
        stops = half_rail_edges(time, vout, table["stop"])[0]
        stops = stops[stops <= start]
        if len(stops) == 0:
            raise MeasureError("STOP never rises before the window")
        ring = rising_crossings(time, table["cs_ck"] - table["vpv"] / 2, 0.0)
        periods = np.count_nonzero(ring < stops[-1]) - 1
        if periods < least_periods:
            raise MeasureError(f"the ring ran {max(periods, 0)} periods before STOP rose, need {least_periods}")
        running = np.count_nonzero((ring >= start) & (ring <= stop))
        if running:
            raise MeasureError(f"the ring still runs in the window: {running} rising edges")

        current = mean_between(time, table["cs_ivout"], start, stop)
    return {
        "cs_backflow_na": abs(current) * 1e9,
        "cs_ivout_na": current * 1e9,
        "cs_periods": periods,
        "steps": steps,
    }


# COMMAND LINE

def _count(text, least=0):
    value = int(text)
    if value < least:
        raise argparse.ArgumentTypeError(f"{text} is less than {least}")
    return value


def _positive(text):
    return _count(text, 1)


def _fraction(text):
    value = float(text)
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"not between 0 and 1: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m emmer_lift.measure",
                                     description="Figures of the emmer-lift benches from their wrdata files.")
    parser.add_argument("mode", choices=("steady", "core", "reuse", "wakeup", "pdown", "runt", "vok",
                                         "vok_ramps", "cold_rise", "coldstart", "backflow", "vok_dip", "vok_held",
                                         "brownout"))
    parser.add_argument("--dir", type=Path, help="folder of the data files (default $SIGNOFF_DIR)")
    parser.add_argument("--settle", type=_count,
                        help=f"cycles skipped before the window (15; coldstart {COLD_SETTLE})")
    parser.add_argument("--min-cycles", type=_positive, default=5, help="fewest whole cycles in the window (5)")
    parser.add_argument("--hold", type=_positive, default=5, help="wake-up: cycles the current must hold (5)")
    parser.add_argument("--cycles", type=_positive, default=10, help="pdown: last whole cycles averaged (10)")
    parser.add_argument("--frac", type=_fraction, default=0.1, help="gate crossing level, fraction of vck (0.1)")
    args = parser.parse_args(argv)

    directory = args.dir
    if directory is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("no --dir given and SIGNOFF_DIR is not set")
        directory = Path(os.environ["SIGNOFF_DIR"])

    settle = args.settle
    if settle is None:
        settle = COLD_SETTLE if args.mode == "coldstart" else 15

    try:
        if args.mode == "steady":
            figures = steady(directory, settle, args.min_cycles, args.frac)
        elif args.mode == "core":
            figures = core(directory, settle, args.min_cycles)
        elif args.mode == "reuse":
            figures = reuse(directory, settle, args.min_cycles)
        elif args.mode == "wakeup":
            figures = wakeup(directory, settle, args.min_cycles, args.hold)
        elif args.mode == "runt":
            figures = runt(directory)
        elif args.mode == "vok":
            figures = vok(directory)
        elif args.mode == "vok_ramps":
            figures = vok_ramps(directory)
        elif args.mode == "cold_rise":
            figures = cold_rise(directory)
        elif args.mode == "vok_dip":
            figures = vok_dip(directory)
        elif args.mode == "vok_held":
            figures = vok_held(directory)
        elif args.mode == "brownout":
            figures = brownout(directory)
        elif args.mode == "coldstart":
            figures = coldstart(directory, settle, args.min_cycles)
        elif args.mode == "backflow":
            figures = backflow(directory)
        else:
            figures = pdown(directory, args.cycles)
    except MeasureError as error:
        print(f"measure {args.mode}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
