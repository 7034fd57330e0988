#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

# TIMEBASE (integer ns, so that breakpoints shared by several signals stay equal)
PERIOD = 5000
HALF = 2500
FIRST_EDGE = 3000           # the record starts at 0 with CLK high, so a falling edge comes first
CLOCK_RAMP = 10             # each side of the clock's mid-level crossing
GATE_RAMP = 20              # gates cross 10 % at 2 ns after a rise starts, 18 ns after a fall starts
VDD = 1.15
UA = 1e-6
NA = 1e-9

ENABLE_AT = 500            # EN rises 2.5 us before the first rising edge, as in the benches
READY_EDGE = 24            # READY follows the 24th rising edge from EN (emmer_lift.measure.READY_EDGE)
ISO_EDGE = 5               # ISO_ON the 5th

STEADY_CYCLE = {"out_gh": -10, "out_gl": -10, "p3_rise": 36, "p3_fall": 400, "in_gh": 436, "in_gl": 436}
EARLY_CYCLE = dict(STEADY_CYCLE, p3_rise=11)        # 5 ns gap, before the window only


def edge(m, offset=0):
    return FIRST_EDGE + m * PERIOD + offset


# SIGNALS AS BREAKPOINTS

def clock(count):
    times, values = [], []
    for m in range(-1, count + 1):
        times += [edge(m, -CLOCK_RAMP), edge(m, CLOCK_RAMP),
                  edge(m, HALF - CLOCK_RAMP), edge(m, HALF + CLOCK_RAMP)]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def ripple(count, amplitude):
    """Triangle at the clock frequency, zero at each rising edge: no mean over any whole cycle."""
    times, values = [], []
    for m in range(-1, count + 1):
        times += [edge(m), edge(m, PERIOD // 4), edge(m, 3 * PERIOD // 4)]
        values += [0.0, amplitude, -amplitude]
    return times, values


def held(count, first, last, before, inside, after, swing=0.0):
    """Level per segment: before the window edge(first)..edge(last), inside it, after it.

    The first two cycles of the window are raised and lowered by swing, so that a window
    shifted by one cycle gives another mean.
    """
    levels = [before] * (first + 1) + [inside] * (last - first) + [after] * (count - last)
    levels[first + 1] += swing
    levels[first + 2] -= swing
    return levels


def stepped(levels, first, last):
    """Breakpoints of levels[k] held between edge(k - 1) and edge(k).

    Steps into and out of the window ramp outside it; steps inside it ramp evenly across
    their edge, so that the window's integral is exact.
    """
    times, values = [edge(-1)], [levels[0]]
    for k in range(len(levels) - 1):
        if levels[k] == levels[k + 1]:
            continue
        if k <= first:
            span = [edge(k, -CLOCK_RAMP), edge(k)]
        elif k < last:
            span = [edge(k, -CLOCK_RAMP), edge(k, CLOCK_RAMP)]
        else:
            span = [edge(k), edge(k, CLOCK_RAMP)]
        times += span
        values += [levels[k], levels[k + 1]]
    return times, values


def pulses(spans, high):
    times, values = [], []
    for rise, fall in spans:
        times += [rise, rise + GATE_RAMP, fall, fall + GATE_RAMP]
        values += [0.0, high, high, 0.0]
    return times, values


def gates_and_p3(count, halves, high):
    """p3 and the output-stage gates; halves(m) gives the offsets of cycle m's halves A and B."""
    spans = {name: [] for name in ("p3", "gh_a", "gl_a", "gh_b", "gl_b")}
    for m in range(-1, count + 1):
        a, b = halves(m)
        a_next, _ = halves(m + 1)
        spans["p3"] += [(edge(m, a["p3_rise"]), edge(m, a["p3_fall"])),
                        (edge(m, HALF + b["p3_rise"]), edge(m, HALF + b["p3_fall"]))]
        spans["gh_a"].append((edge(m, a["in_gh"]), edge(m, HALF + b["out_gh"])))
        spans["gl_a"].append((edge(m, a["in_gl"]), edge(m, HALF + b["out_gl"])))
        spans["gh_b"].append((edge(m, HALF + b["in_gh"]), edge(m + 1, a_next["out_gh"])))
        spans["gl_b"].append((edge(m, HALF + b["in_gl"]), edge(m + 1, a_next["out_gl"])))
    return {name: pulses(pairs, high) for name, pairs in spans.items()}


def constant(value):
    return [edge(-1)], [value]


def flag(count, high=VDD):
    """A sequencer flag that rises 1 us after the count-th rising edge from EN, edge(count - 1),
    and stays high; low throughout for None."""
    if count is None:
        return constant(0.0)
    rise = edge(count - 1, 1000)
    return [edge(-1), rise, rise + GATE_RAMP], [0.0, 0.0, high]


def high_until(stop, high=VDD):
    """High from the start of the record, falling at stop (ns)."""
    return [edge(-1), stop, stop + GATE_RAMP], [high, high, 0.0]


def added(*parts):
    times = sorted({t for part in parts for t in part[0]})
    return times, list(sum(np.interp(times, *part) for part in parts))


def scaled(part, gain, offset=0.0):
    return part[0], [offset + gain * value for value in part[1]]


# CASES

def ring(start, stop, period, high=0.40):
    """Square wave of the cold-start ring from start to stop (ns), low outside."""
    spans = [(rise, rise + period // 2) for rise in range(start, stop - period // 2, period)]
    return pulses(spans, high)


def steady_case(iout, ipv, count=26, first=15, ring_until=None, iso_edge=ISO_EDGE, ready_edge=READY_EDGE):
    """Pump record whose window after `first` cycles holds iout and ipv (uA) exactly on average.

    The cold-start ring runs at 400 kHz until ring_until (ns), by default the window's start.
    EN rises at ENABLE_AT, ISO_ON after rising edge iso_edge and READY after ready_edge.
    """
    last = count - 1
    ipv_levels = held(count, first, last, ipv + 1, ipv, ipv + 2)
    ipv_wave = added(stepped(ipv_levels, first, last), ripple(count, 1.0))

    def halves(m):
        cycle = EARLY_CYCLE if m < first else STEADY_CYCLE
        return cycle, cycle

    signals = {
        "clk": clock(count),
        "vsrc": constant(0.40),
        "vpv": scaled(ipv_wave, -1e3 * UA, 0.40),
        "ipv": scaled(ipv_wave, UA),
        "iout": scaled(added(stepped(held(count, first, last, 0.3, iout, iout + 1.0, 0.1), first, last),
                             ripple(count, 0.2)), UA),
        "iclk": scaled(added(stepped(held(count, first, last, 0.5, 0.2, 0.9, 0.05), first, last),
                             ripple(count, 0.05)), UA),
        "vout": constant(VDD),
        "vck": constant(VDD),
        "cs_ck": ring(100, edge(first) if ring_until is None else ring_until, 2500),
        "cs_ivout": scaled(added(stepped(held(count, first, last, 40.0, 0.3, 60.0, 0.1), first, last),
                                 ripple(count, 0.05)), NA),
        "en": pulses([(ENABLE_AT, edge(count + 1))], VDD),
        "iso_on": flag(iso_edge),
        "ready": flag(ready_edge),
    }
    signals.update(gates_and_p3(count, halves, VDD))
    return signals, edge(last, 2000)


def gap_case(half_a, half_b, count=4):
    """Gates and p3 swinging to vck = 1.0 V, the same offsets in every cycle."""
    signals = {"vck": constant(1.0)}
    signals.update(gates_and_p3(count, lambda m: (half_a, half_b), 1.0))
    return signals, edge(count - 1, 2000)


def wake_case(windows, count=30, enable_cycle=2, ready_cycle=2 + READY_EDGE, iso_cycle=12, iso_rises=True,
              ripple_ua=0.02):
    """iout (uA) per window after EN, window 0 starting at the first clock edge after EN.

    VCORE sits high before EN, peaks 0.25 V over VOUT two cycles before ISO_ON rises, is 0.10 V
    over it as ISO_ON rises and 0.50 V over it later.
    """
    start = enable_cycle + 1
    last = count - 1
    levels = [0.0] * (start + 1) + list(windows) + [0.5]
    assert len(levels) == count + 1
    signals = {
        "clk": clock(count),
        "en": pulses([(edge(enable_cycle, 1000), edge(count + 1))], VDD),
        "ready": pulses([(edge(ready_cycle, 1000), edge(count + 1))], VDD) if ready_cycle else constant(0.0),
        "iout": scaled(added(stepped(levels, last - 5, last), ripple(count, ripple_ua)), UA),
        "vout": constant(WAKE_VOUT),
        "vcore": ([edge(-1), edge(enable_cycle), edge(enable_cycle, 500), edge(iso_cycle - 2), edge(iso_cycle),
                   edge(iso_cycle, 100), edge(iso_cycle + 2)],
                  [WAKE_VOUT + 0.4, WAKE_VOUT + 0.4, 0.0, WAKE_VOUT + 0.25, WAKE_VOUT + 0.1,
                   WAKE_VOUT + 0.1, WAKE_VOUT + 0.5]),
        "iso_on": pulses([(edge(iso_cycle), edge(count + 1))], VDD) if iso_rises else constant(0.0),
        "cs_ivout": scaled(stepped(held(count, last - 5, last, 20.0, 0.2, 50.0, 0.05), last - 5, last), NA),
    }
    return signals, edge(last, 2000)


def pdown_case(count=25, cycles=10, pon_until=None, iso_until=None):
    """PON and ISO_ON fall at edge 5 unless pon_until or iso_until (ns) says otherwise."""
    last = count - 1
    first = last - cycles
    signals = {
        "pon": high_until(edge(5) if pon_until is None else pon_until),
        "iso_on": high_until(edge(5) if iso_until is None else iso_until),
        "vout": constant(VDD),
        "clk": clock(count),
        "ivout": scaled(added(stepped(held(count, first, last, 40.0, 4.0, 100.0, 1.0), first, last),
                              ripple(count, 2.0)), NA),
        "iseq": scaled(added(stepped(held(count, first, last, 10.0, 1.5, 20.0, 0.5), first, last),
                             ripple(count, 0.5)), NA),
        "vck": stepped(held(count, first, last, 0.3, 0.012, 0.5, 0.002), first, last),
        "cs_ivout": scaled(stepped(held(count, first, last, 30.0, 0.5, 80.0, 0.2), first, last), NA),
    }
    return signals, edge(last, 2000)


def cold_rise_case(hiccup=False, ready=True):
    """1 nF from empty: VOUT_OK at 1.12 V and 2.0 ms, READY at 2.3 ms, the record ends at 2.6 ms.

    The detector's output sits just above half of VOUT near 0 V, where no output is a logic level.
    With hiccup, VOUT_OK falls once at 2.1 ms and rises again at 2.15 ms.
    """
    ms = 1_000_000
    vout = ([0, ms // 10, 2 * ms, 2 * ms + 100_000, 2 * ms + 150_000, 2 * ms + 600_000],
            [0.0, 0.06, 1.12, 1.07, 1.10, 1.15])
    ok_spans = ([(2 * ms, 2 * ms + 100_000), (2 * ms + 150_000, 3 * ms)] if hiccup
                else [(2 * ms, 3 * ms)])
    ok = added(pulses(ok_spans, 1.12), ([0, ms // 10, ms // 5], [0.0, 0.04, 0.0]))
    signals = {
        "vout": vout,
        "vout_ok": ok,
        "ready": pulses([(2 * ms + 300_000, 3 * ms)], 1.13) if ready else constant(0.0),
    }
    return signals, 2 * ms + 600_000


# COLD START (ring period 40 us, rising edges cross half of CS_CK at 5.01 us + k x 40 us)
RING_PERIOD = 40_000
RING_START = 5_000
RING_EDGES = 36             # 25 settling periods, then 10 whole periods and a part period
RING_SETTLE = 25


def ring_edge(k):
    return RING_START + k * RING_PERIOD + GATE_RAMP // 2


def cold_levels(before, inside, after, swing, edges=RING_EDGES):
    """Held before the window from ring edge RING_SETTLE to the last edge, inside it and after it.

    The window's first period is raised and its second lowered by swing; steps ramp outside it.
    """
    first, last = ring_edge(RING_SETTLE), ring_edge(edges - 1)
    times = [0, first - 10, first, first + RING_PERIOD - 5, first + RING_PERIOD + 5,
             first + 2 * RING_PERIOD - 5, first + 2 * RING_PERIOD + 5, last, last + 10]
    values = [before, before, inside + swing, inside + swing, inside - swing, inside - swing,
              inside, inside, after]
    return times, values


def stop_levels():
    """STOP lifted to 0.30 V by VPV's rise and back to 0 by 100 us, a 42 mV peak in the window's
    fourth period, and a rise to 0.5 V after the window's last edge."""
    peak = ring_edge(RING_SETTLE + 3) + 1000
    last = ring_edge(RING_EDGES - 1)
    return ([0, 1000, 100_000, peak - 1000, peak, peak + 1000, last + 1000, last + 5000],
            [0.0, 0.30, 0.0, 0.0, 0.042, 0.0, 0.0, 0.5])


def coldstart_case(edges=RING_EDGES, ring_high=0.35):
    """The cold start into a held VOUT, VPV rising to 0.35 V in 100 ns: after 25 ring periods,
    10 whole periods at 25 kHz with iout 30 nA, ipv 300 nA, of it ring 2 nA and plate drivers
    250 nA, STOP at most 42 mV; the record ends part way through the next period. The ring
    stops after `edges` rising edges and swings to ring_high."""
    end = ring_edge(RING_EDGES - 1) + 3 * RING_PERIOD // 4
    signals = {
        "cs_ck": ring(RING_START, RING_START + edges * RING_PERIOD, RING_PERIOD, high=ring_high),
        "stop": stop_levels(),
        "vpv": ([0, 100], [0.0, 0.35]),
        "ipv": scaled(cold_levels(500, 300, 900, 40), NA),
        "iring": scaled(cold_levels(10, 2, 5, 1), NA),
        "idrive": scaled(cold_levels(400, 250, 100, 30), NA),
        "iout": scaled(cold_levels(5, 30, 60, 8), NA),
        "steps": None,
    }
    return signals, end


# CLEAN STOP (clock from the start, ring period 500 ns, STOP 1 us after clock edge 3)
def backflow_case(ring_stop=edge(3, 1000), iso_cycle=4, sign=1.0, count=12, window=5):
    """The ring runs 37 periods until STOP rises, ISO_ON rises a cycle later; over the last five
    whole clock cycles the current from VOUT into the cold start is 0.4 nA (times sign)."""
    last = count - 1
    first = last - window
    signals = {
        "clk": clock(count),
        "en": pulses([(edge(1, 1000), edge(count + 1))], VDD),
        "vout": constant(VDD),
        "vpv": constant(0.40),
        "iso_on": pulses([(edge(iso_cycle, 1000), edge(count + 1))], VDD),
        "stop": pulses([(edge(3, 1000), edge(count + 1))], VDD),
        "cs_ck": ring(100, ring_stop, 500),
        "cs_ivout": scaled(stepped(held(count, first, last, 300.0, 0.4, 5.0, 0.1), first, last), sign * NA),
        "steps": None,
    }
    return signals, edge(last, 2000)


# VOUT RAMP (0 -> 0.9 V at 20 mV/ms, to 1.4 V and down to 0.8 V at 0.5 mV/ms)
RAMP = ([0, 45_000_000, 1_045_000_000, 2_245_000_000], [0.0, 0.9, 1.4, 0.8])
EDGE = 0.0005               # V of VOUT on each side of a VOUT_OK edge
BLIP = 100_000              # rise and fall of a false-high pulse


def ramp_time(level, climbing):
    """Time at which the ramp passes level, on its climb or on its descent."""
    times, levels = RAMP
    if climbing:
        return float(np.interp(level, levels[:3], times[:3]))
    return float(np.interp(-level, [-v for v in levels[2:]], times[2:]))


def vok_case(rise_v, fall_v, blips=(), stop_blips=(), idle_na=1.5):
    """VOUT_OK follows VOUT between its rise at rise_v and its fall at fall_v.

    Each edge spans EDGE of VOUT either side of its level, so that the crossing of VOUT / 2 lies
    within a few microvolts of it. blips and stop_blips start false-high pulses of VOUT_OK and of
    STOP, each two samples high. The detector copy draws 10 nA in the first half of the record
    and idle_na in the second.
    """
    vok = constant(0.0)
    if rise_v is not None:
        top = RAMP[0][2]
        vok = ([ramp_time(rise_v - EDGE, True), ramp_time(rise_v + EDGE, True), top,
                ramp_time(fall_v + EDGE, False), ramp_time(fall_v - EDGE, False)],
               [0.0, rise_v + EDGE, RAMP[1][2], fall_v + EDGE, 0.0])
    end = RAMP[0][-1]
    blip = lambda start: pulses([(start, start + 2 * BLIP)], 1.0)
    signals = {
        "vout": RAMP,
        "vok": added(vok, *[blip(start) for start in blips]),
        "stop": added(vok, *[blip(start) for start in stop_blips]),
        "vidle": ([0, 80_000_000], [0.0, 1.6]),
        "idet": ([0, end / 2 - 1_000_000, end / 2], [10 * NA, 10 * NA, idle_na * NA]),
    }
    return signals, end


# VOUT RAMPS (held at 0.9 V, up at 20 mV/ms to 1.4 V, down at 0.1 V/ms to 1.3 V, held 3 ms, then
# the drain: down at 0.1 V/ms to 0.8 V, held)
MS = 1_000_000
RAMPS = ([0, MS, 26 * MS, 27 * MS, 30 * MS, 35 * MS, 36 * MS], [0.9, 0.9, 1.4, 1.3, 1.3, 0.8, 0.8])
CLIMB, DRAIN = 1, 4         # segments of RAMPS, each from breakpoint k to k + 1
LATER = 40 * MS             # after the end of the record


def passes(level, segment):
    """Time (ns) at which VOUT passes level on a segment of RAMPS."""
    (t0, t1), (v0, v1) = RAMPS[0][segment:segment + 2], RAMPS[1][segment:segment + 2]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def at_vout(spans):
    """At VOUT over each (rise, fall) span in ns, a fall of None after the record; 0 elsewhere."""
    if not spans:
        return constant(0.0)
    gate = pulses([(rise, LATER if fall is None else fall) for rise, fall in spans], 1.0)
    times = sorted(set(gate[0]) | set(RAMPS[0]))
    return times, list(np.interp(times, *gate) * np.interp(times, *RAMPS))


def vok_ramps_case(vok_spans, drain=True):
    """VOUT on RAMPS, VOUT_OK high over vok_spans, STOP from 1.10 V on the climb to 0.97 V in the
    drain, the drain marker rising as the drain starts (never, without drain).

    Each edge takes GATE_RAMP, so that the crossing of VOUT / 2 lies within a microvolt of VOUT
    at the edge's start.
    """
    signals = {
        "vout": RAMPS,
        "vok": at_vout(vok_spans),
        "stop": at_vout([(passes(1.10, CLIMB), passes(0.97, DRAIN))]),
        "drain": pulses([(RAMPS[0][DRAIN], LATER)], 1.0) if drain else constant(0.0),
    }
    return signals, RAMPS[0][-1]


def on_rail(gate, rail):
    """A logic output at the rail's level where gate is 1, 0 where it is 0."""
    times = sorted(set(gate[0]) | set(rail[0]))
    return times, list(np.interp(times, *gate) * np.interp(times, *rail))


# VOUT_OK THROUGH A DIP (held 0.9 V to 1 ms, up at 20 mV/ms to 1.3 V at 21 ms, held to 23 ms,
# down to 1.10 V at 25 ms, held to 27 ms; the dip: 50 mV down in 1 us, 10 us there, up in 1 us;
# held to 29.5 ms)
DIP_AT = 27 * MS
DIP = ([0, MS, 21 * MS, 23 * MS, 25 * MS, DIP_AT, DIP_AT + 1000, DIP_AT + 11_000, DIP_AT + 12_000, 29_500_000],
       [0.9, 0.9, 1.3, 1.3, 1.10, 1.10, 1.05, 1.05, 1.10, 1.10])
DIP_RISE = MS + 12_500_000  # VOUT passes 1.15 V on the climb


def vok_dip_case(spans, sag=0.7):
    """VOUT on DIP, VOUT_OK at VOUT over spans of (rise, fall) in ns (a fall of None after the
    record); inside the dip VOUT_OK sags to sag x VOUT at the middle of its floor. The dip marker
    rises in the 20 ns before the dip starts."""
    gate = pulses([(rise, LATER if fall is None else fall) for rise, fall in spans], 1.0) if spans \
        else constant(0.0)
    droop = ([0, DIP_AT + 1000, DIP_AT + 6000, DIP_AT + 11_000], [1.0, 1.0, sag, 1.0])
    vok = on_rail(gate, DIP)
    vok = on_rail(droop, vok)
    signals = {
        "vout": DIP,
        "vok": vok,
        "stop": on_rail(gate, DIP),
        "dip": pulses([(DIP_AT - GATE_RAMP, LATER)], 1.0),
    }
    return signals, DIP[0][-1]


# VOUT_OK THROUGH A HELD LEVEL (from 0.85 V up to 1.3 V at 10 ms, held to 20 ms, down to 1.00 V
# at 22 ms, held to 42 ms; the record runs 10 us past the hold)
DESCENT_AT, HELD_AT, HELD_END = 20 * MS, 22 * MS, 42 * MS
HELD = ([0, 10 * MS, 20 * MS, HELD_AT, HELD_END + 10_000], [0.85, 1.3, 1.3, 1.00, 1.00])
HELD_RISE = 4_666_667       # VOUT passes 1.06 V on the climb


def vok_held_case(ok_fall=None, stop_fall=None, end=HELD[0][-1], rise=HELD_RISE, sag=0.8):
    """VOUT on HELD; VOUT_OK at VOUT from rise (never, for None) to ok_fall, and STOP from rise to
    stop_fall (after the record, for None); 3 ms into the hold VOUT_OK sags to sag x VOUT.
    The hold marker steps to 1 V as the descent starts and to 2 V as the hold ends; the record ends
    at end."""
    def gate(fall):
        if rise is None:
            return constant(0.0)
        return pulses([(rise, HELD[0][-1] + MS if fall is None else fall)], 1.0)
    droop = ([0, HELD_AT + MS, HELD_AT + 3 * MS, HELD_AT + 5 * MS], [1.0, 1.0, sag, 1.0])
    signals = {
        "vout": HELD,
        "vok": on_rail(droop, on_rail(gate(ok_fall), HELD)),
        "stop": on_rail(gate(stop_fall), HELD),
        "hold": ([0, DESCENT_AT, DESCENT_AT + 1, HELD_END, HELD_END + 1], [0.0, 0.0, 1.0, 1.0, 2.0]),
    }
    return signals, end


# BROWN-OUT (VOUT held at 1.15 V to 200 us; the load from 200 to 400 us takes it to 1.04 V at
# 300 us, where VOUT_OK falls, and to 0.85 V at 400 us; the cold start brings it to 1.13 V at
# 1.4 ms, where VOUT_OK rises, the wake takes it to 1.10 V at 1.5 ms and it ends at 1.12 V)
US = 1000
BROWN = ([0, 200 * US, 300 * US, 400 * US, 1400 * US, 1500 * US, 1750 * US],
         [1.15, 1.15, 1.04, 0.85, 1.13, 1.10, 1.12])


def spans_gate(spans, start_high=False):
    """1 over each (rise, fall) span in ns, 0 elsewhere; with start_high, high from the record's start
    until the first fall."""
    times, values = [0], [1.0 if start_high else 0.0]
    for rise, fall in spans:
        if rise is not None:
            times += [rise, rise + GATE_RAMP]
            values += [0.0, 1.0]
        if fall is not None:
            times += [fall, fall + GATE_RAMP]
            values += [1.0, 0.0]
    return times, values


def brownout_case(ok_spans=((None, 300 * US), (1400 * US, None)), ready_again=1550 * US, vout=BROWN):
    """VOUT_OK high from the start over ok_spans, READY from 130 us to 301 us and again from
    ready_again (never, for None); EN, RESET_N, PON and STOP follow VOUT_OK as the chip and the
    sequencer would; the load marker is 1 from 200 to 400 us."""
    ok = spans_gate(ok_spans, start_high=True)
    ready_spans = [(130 * US, 301 * US)] + ([(ready_again, None)] if ready_again else [])
    later = [(rise + 10 * US if rise else None, fall + 1 * US if fall else None) for rise, fall in ok_spans]
    signals = {
        "vout": vout,
        "vout_ok": on_rail(ok, vout),
        "ready": on_rail(spans_gate(ready_spans), vout),
        "en": on_rail(spans_gate([(10 * US, 300 * US + 500)] + later[1:]), vout),
        "reset_n": on_rail(ok, vout),
        "pon": on_rail(spans_gate([(20 * US, 301 * US)] + later[1:]), vout),
        "stop": on_rail(spans_gate(later, start_high=True), vout),
        "load": pulses([(200 * US, 400 * US)], 1.0),
    }
    return signals, vout[0][-1]


GOOD_SPAN = (passes(1.15, CLIMB), passes(0.98, DRAIN))

# wake-up windows (uA against a 1.0 uA reference)
WAKE_VOUT = 1.10
SETTLING = [0.0, 0.05, 0.3, 0.6, 0.85, 0.93, 0.96, 0.87, 0.92, 0.95, 0.97] + [0.98] * 15
NEVER = [0.0, 0.05, 0.3, 0.6, 0.85, 0.89, 0.88] + [0.89] * 19
# running charge -10 pC after window 1, back to -8 pC, then down to -20 pC after window 6
TWO_DIPS = [-1.0, -1.0, 0.4, -0.6, -0.6, -0.6, -0.6, 0.9, 0.95] + [0.98] * 17

GAP_RISE = (                # 24 ns in half A, set by gl_b falling last
    {"out_gh": -10, "out_gl": 0, "p3_rise": 40, "p3_fall": 400, "in_gh": 460, "in_gl": 470},
    {"out_gh": -10, "out_gl": -4, "p3_rise": 40, "p3_fall": 400, "in_gh": 460, "in_gl": 470},
)
GAP_FALL = (                # 14 ns in half B, set by gh_b rising first
    {"out_gh": -10, "out_gl": -10, "p3_rise": 60, "p3_fall": 400, "in_gh": 450, "in_gl": 440},
    {"out_gh": -10, "out_gl": -10, "p3_rise": 60, "p3_fall": 400, "in_gh": 430, "in_gl": 450},
)
GAP_OVERLAP = (             # gl_b falls 6 ns after p3 rises
    {"out_gh": -10, "out_gl": 30, "p3_rise": 40, "p3_fall": 400, "in_gh": 460, "in_gl": 470},
    GAP_RISE[1],
)

STEADY_NAMES = "clk vsrc vpv ipv iout iclk vout vck p3 gh_a gl_a gh_b gl_b cs_ck cs_ivout en ready iso_on"
WAKE_NAMES = "clk en iout ready vcore vout iso_on cs_ivout"
GAP_NAMES = "p3 gh_a gl_a gh_b gl_b vck"
VOK_NAMES = "vout vok stop vidle idet"
VOK_RAMPS_NAMES = "vout vok stop drain"
COLDSTART_NAMES = "cs_ck stop vpv ipv iring idrive iout steps"
BACKFLOW_NAMES = "clk en vout vpv iso_on stop cs_ck cs_ivout steps"
PDOWN_NAMES = "clk ivout iseq vck pon iso_on vout cs_ivout"
VOK_DIP_NAMES = "vout vok stop dip"
VOK_HELD_NAMES = "vout vok stop hold"
BROWNOUT_NAMES = "vout vout_ok ready en reset_n pon stop load"

CASES = {
    "steady": (steady_case(iout=0.8, ipv=5.0), STEADY_NAMES),
    "steady_ring": (steady_case(iout=0.8, ipv=5.0, ring_until=edge(26)), STEADY_NAMES),
    "steady_iso_late": (steady_case(iout=0.8, ipv=5.0, iso_edge=18), STEADY_NAMES),
    "steady_ready_late": (steady_case(iout=0.8, ipv=5.0, ready_edge=READY_EDGE + 1), STEADY_NAMES),
    "steady_ready_early": (steady_case(iout=0.8, ipv=5.0, ready_edge=READY_EDGE - 1), STEADY_NAMES),
    "steady_not_ready": (steady_case(iout=0.8, ipv=5.0, ready_edge=None), STEADY_NAMES),
    "reuse_on": (steady_case(iout=0.8, ipv=4.0), STEADY_NAMES),
    "reuse_off": (steady_case(iout=0.8, ipv=5.0), STEADY_NAMES),
    "wake_ref": (steady_case(iout=1.0, ipv=5.0), STEADY_NAMES),
    "core": (steady_case(iout=0.7, ipv=0.75), "clk ipv iout"),
    "wake": (wake_case(SETTLING), WAKE_NAMES),
    "wake_never": (wake_case(NEVER), WAKE_NAMES),
    "wake_not_ready": (wake_case(SETTLING, ready_cycle=None), WAKE_NAMES),
    "wake_two_dips": (wake_case(TWO_DIPS), WAKE_NAMES),
    "wake_no_draw": (wake_case(SETTLING, ripple_ua=0.0), WAKE_NAMES),
    "wake_no_isolation": (wake_case(SETTLING, iso_rises=False), WAKE_NAMES),
    "wake_ready_late": (wake_case(SETTLING, ready_cycle=3 + READY_EDGE), WAKE_NAMES),
    "pdown": (pdown_case(), PDOWN_NAMES),
    "pdown_powered": (pdown_case(pon_until=edge(17)), PDOWN_NAMES),
    "pdown_isolated": (pdown_case(iso_until=edge(20, 1000)), PDOWN_NAMES),
    "cold_rise": (cold_rise_case(), "vout vout_ok ready"),
    "cold_rise_hiccup": (cold_rise_case(hiccup=True), "vout vout_ok ready"),
    "cold_rise_not_ready": (cold_rise_case(ready=False), "vout vout_ok ready"),
    "gap_rise": (gap_case(*GAP_RISE), GAP_NAMES),
    "gap_fall": (gap_case(*GAP_FALL), GAP_NAMES),
    "gap_overlap": (gap_case(*GAP_OVERLAP), GAP_NAMES),
    "vok": (vok_case(1.12, 1.04), VOK_NAMES),
    "vok_swapped": (vok_case(1.04, 1.12), VOK_NAMES),
    "vok_false_high": (vok_case(1.12, 1.04, blips=[2_240_000_000], stop_blips=[20_000_000, 30_000_000]),
                       VOK_NAMES),
    "vok_never": (vok_case(None, None), VOK_NAMES),
    "vok_ramps": (vok_ramps_case([GOOD_SPAN]), VOK_RAMPS_NAMES),
    "vok_ramps_swapped": (vok_ramps_case([(passes(0.95, CLIMB), passes(1.02, DRAIN))]), VOK_RAMPS_NAMES),
    "vok_ramps_never": (vok_ramps_case([]), VOK_RAMPS_NAMES),
    "vok_ramps_stays_high": (vok_ramps_case([(GOOD_SPAN[0], None)]), VOK_RAMPS_NAMES),
    "vok_ramps_glitch": (vok_ramps_case([(GOOD_SPAN[0], 28 * MS), (28 * MS + 200_000, GOOD_SPAN[1])]),
                         VOK_RAMPS_NAMES),
    "vok_ramps_rises_again": (vok_ramps_case([GOOD_SPAN, (passes(0.90, DRAIN), None)]), VOK_RAMPS_NAMES),
    "vok_ramps_no_drain": (vok_ramps_case([GOOD_SPAN], drain=False), VOK_RAMPS_NAMES),
    "vok_dip": (vok_dip_case([(DIP_RISE, None)]), VOK_DIP_NAMES),
    "vok_dip_falls": (vok_dip_case([(DIP_RISE, DIP_AT + 5000), (DIP_AT + 200_000, None)]), VOK_DIP_NAMES),
    "vok_dip_never": (vok_dip_case([]), VOK_DIP_NAMES),
    "vok_dip_late": (vok_dip_case([(DIP_AT + 200_000, None)]), VOK_DIP_NAMES),
    "vok_held": (vok_held_case(), VOK_HELD_NAMES),
    "vok_held_falls": (vok_held_case(ok_fall=30 * MS, stop_fall=30 * MS, end=30 * MS + 50_000), VOK_HELD_NAMES),
    "vok_held_stop_falls": (vok_held_case(stop_fall=30 * MS, end=30 * MS + 50_000), VOK_HELD_NAMES),
    "vok_held_never": (vok_held_case(rise=None), VOK_HELD_NAMES),
    "vok_held_short": (vok_held_case(end=30 * MS), VOK_HELD_NAMES),
    "vok_held_descent": (vok_held_case(ok_fall=21 * MS, stop_fall=21 * MS, end=21 * MS + 50_000), VOK_HELD_NAMES),
    "brownout": (brownout_case(), BROWNOUT_NAMES),
    "brownout_no_fall": (brownout_case(ok_spans=(), ready_again=None,
                                       vout=(BROWN[0], [1.15, 1.15, 1.10, 1.08, 1.13, 1.10, 1.12])),
                         BROWNOUT_NAMES),
    "brownout_no_return": (brownout_case(ok_spans=((None, 300 * US),), ready_again=None), BROWNOUT_NAMES),
    "brownout_not_ready": (brownout_case(ready_again=None), BROWNOUT_NAMES),
    "brownout_chatter": (brownout_case(ok_spans=((None, 300 * US), (1400 * US, 1420 * US), (1430 * US, None))),
                         BROWNOUT_NAMES),
    "coldstart": (coldstart_case(), COLDSTART_NAMES),
    "coldstart_no_steps": (coldstart_case(), COLDSTART_NAMES.replace(" steps", "")),
    "coldstart_stalled": (coldstart_case(edges=RING_SETTLE + 3), COLDSTART_NAMES),
    "coldstart_no_ring": (coldstart_case(ring_high=0.03), COLDSTART_NAMES),
    "backflow": (backflow_case(), BACKFLOW_NAMES),
    "backflow_reversed": (backflow_case(sign=-1.0), BACKFLOW_NAMES),
    "backflow_never_ran": (backflow_case(ring_stop=3100), BACKFLOW_NAMES),
    "backflow_ring_runs": (backflow_case(ring_stop=edge(12)), BACKFLOW_NAMES),
    "backflow_late_isolation": (backflow_case(iso_cycle=8), BACKFLOW_NAMES),
}


# FILES

def write_table(path, signals, end, names):
    names = names.split()
    grid = sorted({t for name in names if signals[name] for t in signals[name][0] if 0 < t < end}
                  | {0, end})
    # A signal of None is the step count that ngspice writes beside its record: the row count.
    columns = [np.interp(grid, *signals[name]) if signals[name] else np.full(len(grid), len(grid))
               for name in names]
    lines = [" ".join(["time"] + names)]
    for k, t in enumerate(grid):
        lines.append(" ".join([f"{t * 1e-9:.12g}"] + [f"{column[k]:.9g}" for column in columns]))
    path.write_text("\n".join(lines) + "\n")


def main(directory):
    for name, ((signals, end), names) in CASES.items():
        write_table(directory / f"{name}.dat", signals, end, names)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent)
