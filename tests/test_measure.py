import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The package is not installed; pytest puts only tests/ on the path.
sys.path.insert(0, str(ROOT))

from emmer_lift import measure
from emmer_lift.measure import MeasureError

NGSPICE_TEXT = """\
 time            clk             i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-10  1.15000000e-02 -1.14988501e-05 
 1.24352696e-10  1.43005600e-02 -1.42990619e-05 
"""


def case(name):
    return measure.load_table(CASES / f"{name}.dat")


def gates(table):
    return [table[name] for name in measure.GATES]


# LOADING

def test_load_reads_ngspice_layout(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(NGSPICE_TEXT)
    table = measure.load_table(path, ("clk", "i(v1)"))
    assert list(table) == ["time", "clk", "i(v1)"]
    assert table["time"][2] == pytest.approx(1.24352696e-10)
    assert table["i(v1)"][1] == pytest.approx(-1.14988501e-05)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("clk time\n0 0\n1 1\n", "not 'time'"),
    ("time x x\n0 1 2\n1 1 2\n", "repeated column x"),
    ("time clk\n0 0\n", "fewer than two rows"),
    ("time clk\n0 0\n1\n", "1 values under 2 names"),
    ("time clk\n0 0\n1 abc\n", "not a number: 'abc'"),
    ("time clk\n0 0\n1 nan\n", "clk is nan"),
    ("time clk\n0 0\n1 inf\n", "clk is inf"),
    ("time clk\n0 0\n2 1\n1 2\n", "time does not increase"),
    ("time clk\n0 0\n1 1\n1 2\n", "time does not increase"),
])
def test_load_rejects_bad_table(tmp_path, text, message):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.load_table(path)


def test_load_names_missing_column(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time clk\n0 0\n1 1\n")
    with pytest.raises(MeasureError, match="missing column iout"):
        measure.load_table(path, ("clk", "iout"))


def test_load_names_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.load_table(tmp_path / "none.dat")


# CROSSINGS AND CYCLES

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.rising_crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.falling_crossings(time, signal, 0.25) == pytest.approx([1.75, 3.75])


def test_clock_edges_are_rising():
    table = case("steady")
    edges = measure.clock_edges(table["time"], table["clk"])
    assert edges[:3] == pytest.approx([3e-6, 8e-6, 13e-6])
    assert len(edges) == 26


def test_cycle_means_follow_each_cycle():
    table = case("steady")
    edges = measure.clock_edges(table["time"], table["clk"])
    means = measure.cycle_means(table["time"], table["iout"], edges) * 1e6
    assert means[:15] == pytest.approx([0.3] * 15, abs=1e-3)
    assert means[15:] == pytest.approx([0.9, 0.7] + [0.8] * 8, abs=1e-3)


def test_edge_rate_counts_rising_edges_in_the_window():
    time = np.arange(0, 101) * 1e-6
    square = (np.arange(0, 101) % 10 < 5).astype(float)
    assert measure.edge_rate(time, square, 0.5, 0, 100e-6) == pytest.approx(100e3, rel=0.11)
    assert measure.edge_rate(time, square, 0.5, 20e-6, 60e-6) == pytest.approx(100e3)
    assert measure.edge_rate(time, np.zeros(101), 0.5, 0, 100e-6) == 0


def test_cycle_means_need_a_clock_edge():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no clock edge"):
        measure.cycle_means(time, time, [])


def test_cycle_means_need_a_whole_cycle():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="shorter than one whole clock cycle"):
        measure.cycle_means(time, time, [0.5])


def test_window_mean_skips_settle_cycles():
    table = case("steady")
    edges = measure.clock_edges(table["time"], table["clk"])
    mean = measure.window_mean(table["time"], table["iout"], edges, settle=15)
    assert mean == pytest.approx(0.8e-6, rel=1e-7)
    for settle in (14, 16):
        assert measure.window_mean(table["time"], table["iout"], edges, settle) != pytest.approx(0.8e-6, rel=1e-3)


def test_window_needs_min_cycles():
    table = case("steady")
    edges = measure.clock_edges(table["time"], table["clk"])
    with pytest.raises(MeasureError, match="4 whole cycles after the first 21, need 5"):
        measure.window_mean(table["time"], table["iout"], edges, settle=21)


def test_last_cycles_exclude_partial_tail():
    table = case("pdown")
    edges = measure.clock_edges(table["time"], table["clk"])
    start, stop = measure.last_cycles(edges, 10)
    assert (start, stop) == pytest.approx((edges[-11], edges[-1]))
    assert stop < table["time"][-1]


# FIGURES

def test_efficiency_known():
    assert measure.efficiency_pct(0.8e-6, 1.15, 5e-6, 0.40) == pytest.approx(46.0)


def test_efficiency_needs_input_power():
    with pytest.raises(MeasureError, match="input power not positive"):
        measure.efficiency_pct(0.8e-6, 1.15, -5e-6, 0.40)


def test_charge_ratio_known():
    table = case("reuse_on")
    edges = measure.clock_edges(table["time"], table["clk"])
    ratio = measure.charge_ratio(table["time"], table["ipv"], table["iout"], edges, settle=15)
    assert ratio == pytest.approx(5.0, rel=1e-7)


def test_charge_ratio_needs_output_charge():
    table = case("reuse_on")
    edges = measure.clock_edges(table["time"], table["clk"])
    with pytest.raises(MeasureError, match="output charge not positive"):
        measure.charge_ratio(table["time"], table["ipv"], -table["iout"], edges, settle=15)


def test_reuse_gain_sign():
    assert measure.reuse_gain_pct(5.0, 6.25) == pytest.approx(20.0)
    assert measure.reuse_gain_pct(6.25, 5.0) == pytest.approx(-25.0)


def test_settle_ignores_first_reach():
    currents = [0.0, 0.5, 0.95, 0.85, 0.92, 0.93, 0.94, 0.95, 0.96]
    assert measure.settle_cycle(currents, 1.0) == 5


def test_settle_counts_exact_threshold():
    assert measure.settle_cycle([0.5, 0.9, 0.9, 0.9, 0.9, 0.9], 1.0) == 2


def test_settle_needs_hold():
    with pytest.raises(MeasureError, match="never settles.*last 4 cycles, need 5"):
        measure.settle_cycle([0.5, 0.95, 0.95, 0.95, 0.95], 1.0)


def test_settle_never_reaches():
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_cycle([0.5, 0.89, 0.89, 0.89, 0.89, 0.89], 1.0)


def test_wake_windows_start_after_enable():
    table = case("wake")
    edges = measure.wake_edges(table["time"], table["clk"], table["en"])
    assert edges[0] == pytest.approx(18e-6)
    currents = measure.cycle_means(table["time"], table["iout"], edges)
    assert measure.settle_cycle(currents, 1e-6) == 9


# WAKE CHARGE AND ISOLATION

def test_wake_charge_takes_deepest_dip():
    table = case("wake_two_dips")
    charge = measure.wake_charge(table["time"], table["en"], table["iout"])
    # -10 pC at the first positive cycle, -20 pC at the deeper dip that follows it
    assert charge * 1e12 == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("windows_ua, expected_pc", [
    ([-2.0, 1.0, -1.0, 3.0], 10.0),      # deeper dip first
    ([-1.0, 1.0, -2.0, 3.0], 10.0),      # deeper dip second
    ([1.0, -0.5, 2.0, -1.0], 0.0),       # never below zero
    ([0.0, 0.0, 0.0, 0.0], 0.0),
])
def test_wake_charge_either_order(windows_ua, expected_pc):
    time = np.linspace(0, 25e-6, 2501)
    enable = (time >= 2.5e-6) * 1.1
    current = np.zeros_like(time)
    for index, level in enumerate(windows_ua):
        current[(time >= 5e-6 * (index + 1)) & (time < 5e-6 * (index + 2))] = level * 1e-6
    # a dip before EN counts for nothing
    current[time < 2e-6] = -5e-6
    charge = measure.wake_charge(time, enable, current)
    assert charge * 1e12 == pytest.approx(expected_pc, abs=0.1)
    assert charge >= 0


def test_wake_charge_nothing_drawn():
    table = case("wake_no_draw")
    assert measure.wake_charge(table["time"], table["en"], table["iout"]) == 0


def test_isolation_margins_between_enable_and_iso_on():
    table = case("wake")
    over_max, over_at_iso = measure.isolation_margins(table["time"], table["en"], table["iso_on"],
                                                      table["vcore"], table["vout"])
    # VCORE is 0.4 V over VOUT before EN and 0.5 V over it after ISO_ON
    assert over_max == pytest.approx(0.25, abs=1e-6)
    assert over_at_iso == pytest.approx(0.10, abs=1e-6)


def test_isolation_needs_iso_on():
    table = case("wake_no_isolation")
    with pytest.raises(MeasureError, match="ISO_ON never rises after EN"):
        measure.isolation_margins(table["time"], table["en"], table["iso_on"], table["vcore"], table["vout"])


@pytest.mark.parametrize("name, expected_ns", [
    ("gap_rise", 24.0),             # after a gate falls, in half A
    ("gap_fall", 14.0),             # before a gate rises, in half B
    ("gap_overlap", -6.0),
])
def test_gap_min_known(name, expected_ns):
    table = case(name)
    level = 0.1 * table["vck"].mean()
    gap = measure.gap_min(table["time"], table["p3"], gates(table), level)
    assert gap * 1e9 == pytest.approx(expected_ns, abs=1e-6)


def test_gap_needs_p3_crossing():
    table = case("gap_rise")
    with pytest.raises(MeasureError, match="p3 never crosses"):
        measure.gap_min(table["time"], 0 * table["p3"], gates(table), 0.1)


# COMMAND LINE

def run(mode, directory, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "emmer_lift.measure", mode, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def copy_cases(directory, **names):
    for target, source in names.items():
        shutil.copy(CASES / f"{source}.dat", directory / f"{target}.dat")
    return directory


def test_cli_steady(tmp_path):
    result = run("steady", copy_cases(tmp_path, steady="steady"))
    assert figures(result) == pytest.approx({
        "iout_ua": 0.8, "ipv_ua": 5.0, "iclk_ua": 0.2, "eff_pct": 46.0,
        "vpv_min_v": 0.394, "gap_min_ns": 20.0, "cs_freq_khz": 0.0, "cs_ivout_na": 0.3,
    }, rel=1e-5)


def test_cli_steady_ring_running(tmp_path):
    result = run("steady", copy_cases(tmp_path, steady="steady_ring"))
    assert figures(result)["cs_freq_khz"] == pytest.approx(400.0, rel=1e-6)


def test_cli_cold_rise(tmp_path):
    result = run("cold_rise", copy_cases(tmp_path, cold_rise="cold_rise"))
    assert figures(result) == pytest.approx({
        "t_ok_ms": 2.00001, "vout_at_ok_v": 1.12, "t_ready_ms": 2.30001, "vok_falls": 0,
        "vout_end_v": 1.15,
    }, rel=1e-6, abs=1e-9)


def test_cli_cold_rise_counts_a_hiccup(tmp_path):
    result = run("cold_rise", copy_cases(tmp_path, cold_rise="cold_rise_hiccup"))
    assert figures(result)["vok_falls"] == 1


def test_cli_cold_rise_needs_ready(tmp_path):
    assert_refused(run("cold_rise", copy_cases(tmp_path, cold_rise="cold_rise_not_ready")),
                   "READY never rises after VOUT_OK")


def test_cli_coldstart(tmp_path):
    result = run("coldstart", copy_cases(tmp_path, coldstart="coldstart"))
    assert figures(result) == pytest.approx({
        "cs_iout_na": 30.0, "cs_ipv_na": 300.0, "cs_ipv_ring_na": 2.0, "cs_ipv_drive_na": 250.0,
        "cs_freq_khz": 25.0, "cs_periods": 10, "cs_stop_max_v": 0.042, "steps": 160,
    }, rel=1e-6)


def test_cli_coldstart_window_follows_settle(tmp_path):
    result = run("coldstart", copy_cases(tmp_path, coldstart="coldstart"), "--settle", "26")
    assert figures(result)["cs_iout_na"] == pytest.approx(30.0 - 8.0 / 9, rel=1e-5)


def test_cli_coldstart_needs_its_step_count(tmp_path):
    assert_refused(run("coldstart", copy_cases(tmp_path, coldstart="coldstart_no_steps")),
                   "missing column steps")


def test_cli_coldstart_needs_whole_periods(tmp_path):
    assert_refused(run("coldstart", copy_cases(tmp_path, coldstart="coldstart_stalled")),
                   "2 whole cycles after the first 25, need 5")


def test_cli_coldstart_needs_a_ring_that_reaches_half_vpv(tmp_path):
    assert_refused(run("coldstart", copy_cases(tmp_path, coldstart="coldstart_no_ring")),
                   "the ring never starts")


def test_cli_coldstart_stop_max_is_the_window_own(tmp_path):
    # STOP's 0.30 V before the window and 0.5 V after it stay out; one period later the
    # window no longer holds the 42 mV peak.
    result = run("coldstart", copy_cases(tmp_path, coldstart="coldstart"), "--settle", "29")
    assert figures(result)["cs_stop_max_v"] == pytest.approx(0.0, abs=1e-9)


def test_cli_coldstart_missing_record(tmp_path):
    assert_refused(run("coldstart", tmp_path), "coldstart.dat: no such file")


def test_cli_steady_dir_option(tmp_path):
    copy_cases(tmp_path, steady="steady")
    result = run("steady", tmp_path / "elsewhere", "--dir", str(tmp_path), "--settle", "16")
    assert figures(result)["iout_ua"] == pytest.approx(0.7889, rel=1e-5)


def test_cli_core(tmp_path):
    result = run("core", copy_cases(tmp_path, core="core"))
    assert figures(result) == pytest.approx({"iout_ua": 0.7, "ipv_ua": 0.75}, rel=1e-5)


def test_cli_core_window_follows_settle(tmp_path):
    result = run("core", copy_cases(tmp_path, core="core"), "--settle", "14")
    assert figures(result)["iout_ua"] != pytest.approx(0.7, rel=1e-3)


def test_cli_reuse(tmp_path):
    result = run("reuse", copy_cases(tmp_path, reuse_on="reuse_on", reuse_off="reuse_off"))
    assert figures(result) == pytest.approx({"ratio_on": 5.0, "ratio_off": 6.25, "gain_pct": 20.0}, rel=1e-5)


def test_cli_reuse_loss_is_negative(tmp_path):
    result = run("reuse", copy_cases(tmp_path, reuse_on="reuse_off", reuse_off="reuse_on"))
    assert figures(result)["gain_pct"] == pytest.approx(-25.0, rel=1e-5)


def test_cli_wakeup(tmp_path):
    result = run("wakeup", copy_cases(tmp_path, wake_ref="wake_ref", wake="wake"))
    found = figures(result)
    # the clock ripple alone draws 8 fC between EN and the next clock edge
    assert found.pop("wake_charge_pc") == pytest.approx(0.00816, abs=1e-4)
    assert found == pytest.approx(
        {"cycles": 9, "iref_ua": 1.0, "ifinal_ua": 0.98, "ready_cycles": 24.0, "iso_cycles": 9.8,
         "vcore_over_vout_max_v": 0.25, "vcore_over_vout_at_iso_v": 0.1, "cs_ivout_na": 0.2}, rel=1e-5)


def test_cli_wakeup_charge(tmp_path):
    result = run("wakeup", copy_cases(tmp_path, wake_ref="wake_ref", wake="wake_two_dips"))
    assert figures(result)["wake_charge_pc"] == pytest.approx(20.0, abs=0.02)


def test_cli_pdown(tmp_path):
    result = run("pdown", copy_cases(tmp_path, pdown="pdown"))
    assert figures(result) == pytest.approx({"ivout_na": 4.0, "iseq_na": 1.5, "vck_v": 0.012, "cs_ivout_na": 0.5},
                                            rel=1e-5)


# BAD INPUT ON THE COMMAND LINE

def rewrite(path, change):
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in change(rows)) + "\n")


def first_cycle_only(rows):
    return [row for row in rows if row[0] == "time" or float(row[0]) < 6e-6]


def clock_stopped(rows):
    column = rows[0].index("clk")
    return [rows[0]] + [row[:column] + ["0"] + row[column + 1:] for row in rows[1:]]


def nan_in_iout(rows):
    rows[100][rows[0].index("iout")] = "nan"
    return rows


def assert_refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def text_in(name, row=100):
    def change(rows):
        rows[row][rows[0].index(name)] = "abc"
        return rows
    return change


def rows_swapped(rows):
    rows[100], rows[101] = rows[101], rows[100]
    return rows


def cut_short(row=100):
    def change(rows):
        rows[row] = rows[row][:-1]
        return rows
    return change


def dropped(name):
    def change(rows):
        column = rows[0].index(name)
        return [line[:column] + line[column + 1:] for line in rows]
    return change


def negated(name):
    def change(rows):
        column = rows[0].index(name)
        return [rows[0]] + [row[:column] + [str(-float(row[column]))] + row[column + 1:] for row in rows[1:]]
    return change


@pytest.mark.parametrize("mode, change, message", [
    ("steady", first_cycle_only, "shorter than one whole clock cycle"),
    ("steady", clock_stopped, "no clock edge"),
    ("steady", nan_in_iout, "iout is nan"),
    ("steady", text_in("iout"), "not a number"),
    ("steady", rows_swapped, "time does not increase"),
    ("steady", cut_short(), "values under 19 names"),
    ("steady", dropped("iout"), "missing column iout"),
    ("steady", negated("ipv"), "input power not positive"),
    ("core", dropped("iout"), "missing column iout"),
    ("core", first_cycle_only, "shorter than one whole clock cycle"),
    ("core", text_in("iout"), "not a number"),
    ("cold_rise", dropped("vout_ok"), "missing column vout_ok"),
    ("cold_rise", text_in("vout", row=5), "not a number"),
])
def test_cli_rejects_garbled_record(tmp_path, mode, change, message):
    rewrite(copy_cases(tmp_path, **{mode: mode}) / f"{mode}.dat", change)
    result = run(mode, tmp_path)
    assert_refused(result, message)


@pytest.mark.parametrize("mode, names", [
    ("steady", {"steady": "steady"}),
    ("wakeup", {"wake_ref": "wake_ref", "wake": "wake"}),
    ("pdown", {"pdown": "pdown"}),
])
def test_cli_needs_the_cold_start_output(tmp_path, mode, names):
    copy_cases(tmp_path, **names)
    record = "wake" if mode == "wakeup" else mode
    rewrite(tmp_path / f"{record}.dat", dropped("cs_ivout"))
    assert_refused(run(mode, tmp_path), "missing column cs_ivout")


def test_cli_rejects_missing_file(tmp_path):
    result = run("pdown", tmp_path)
    assert_refused(result, "pdown.dat: no such file")


def test_cli_rejects_ready_that_never_rises(tmp_path):
    result = run("wakeup", copy_cases(tmp_path, wake_ref="wake_ref", wake="wake_not_ready"))
    assert_refused(result, "READY never rises")


def test_cli_rejects_iso_on_that_never_rises(tmp_path):
    result = run("wakeup", copy_cases(tmp_path, wake_ref="wake_ref", wake="wake_no_isolation"))
    assert_refused(result, "ISO_ON low at 123 us, inside the window 123 to 148 us")


# SEQUENCER STATES
# A record whose sequencer stalled (its pump left disconnected) or counted wrong gives no figure.

STEADY_REFUSALS = [
    ("steady_iso_late", "ISO_ON low at 78 us, inside the window 78 to 128 us"),
    ("steady_ready_late", "READY rises after rising edge 25 of CLK from EN, not 24"),
    ("steady_ready_early", "READY rises after rising edge 23 of CLK from EN, not 24"),
    ("steady_not_ready", "READY never rises after EN"),
]


def test_ready_edge_follows_the_rtl():
    rtl = (ROOT / "rtl" / "wake_seq.sv").read_text()
    cycles = int(re.search(r"localparam int WAKE_CYCLES = (\d+);", rtl).group(1))
    # two synchroniser flops, PON, the count, and the edge that reads it
    assert measure.READY_EDGE == 2 + 1 + cycles + 1


def test_ready_edge_counts_from_enable():
    table = case("steady")
    assert measure.edges_before(table["time"], table["clk"], table["en"], table["ready"], "READY") == 24
    assert measure.edges_before(table["time"], table["clk"], table["en"], table["iso_on"], "ISO_ON") == 5


@pytest.mark.parametrize("name, message", STEADY_REFUSALS)
def test_cli_steady_refuses_a_stalled_sequencer(tmp_path, name, message):
    assert_refused(run("steady", copy_cases(tmp_path, steady=name)), f"steady.dat: {message}")


@pytest.mark.parametrize("name, message", STEADY_REFUSALS)
def test_cli_reuse_refuses_a_stalled_sequencer(tmp_path, name, message):
    result = run("reuse", copy_cases(tmp_path, reuse_on="reuse_on", reuse_off=name))
    assert_refused(result, f"reuse_off.dat: {message}")


@pytest.mark.parametrize("name, message", STEADY_REFUSALS)
def test_cli_wakeup_refuses_a_stalled_reference(tmp_path, name, message):
    result = run("wakeup", copy_cases(tmp_path, wake_ref=name, wake="wake"))
    assert_refused(result, f"wake_ref.dat: {message}")


def test_cli_wakeup_refuses_a_late_ready(tmp_path):
    result = run("wakeup", copy_cases(tmp_path, wake_ref="wake_ref", wake="wake_ready_late"))
    assert_refused(result, "wake.dat: READY rises after rising edge 25 of CLK from EN, not 24")


@pytest.mark.parametrize("name, message", [
    ("pdown_powered", "PON high at 73 us, inside the window 73 to 123 us"),
    ("pdown_isolated", "ISO_ON high at 73 us, inside the window 73 to 123 us"),
])
def test_cli_pdown_refuses_a_powered_sequencer(tmp_path, name, message):
    assert_refused(run("pdown", copy_cases(tmp_path, pdown=name)), f"pdown.dat: {message}")


@pytest.mark.parametrize("mode, target, name", [
    ("steady", "steady", "en"), ("steady", "steady", "ready"), ("steady", "steady", "iso_on"),
    ("reuse", "reuse_on", "iso_on"), ("wakeup", "wake_ref", "ready"),
    ("pdown", "pdown", "pon"), ("pdown", "pdown", "iso_on"),
])
def test_cli_needs_the_sequencer_columns(tmp_path, mode, target, name):
    copy_cases(tmp_path, steady="steady", reuse_on="reuse_on", reuse_off="reuse_off", wake_ref="wake_ref",
               wake="wake", pdown="pdown")
    rewrite(tmp_path / f"{target}.dat", dropped(name))
    assert_refused(run(mode, tmp_path), f"{target}.dat: missing column {name}")


@pytest.mark.parametrize("name", ["vcore", "vout", "iso_on", "iout", "en"])
def test_cli_wakeup_rejects_missing_column(tmp_path, name):
    rewrite(copy_cases(tmp_path, wake_ref="wake_ref", wake="wake") / "wake.dat", dropped(name))
    result = run("wakeup", tmp_path)
    assert_refused(result, f"missing column {name}")


def test_cli_rejects_current_that_never_settles(tmp_path):
    result = run("wakeup", copy_cases(tmp_path, wake_ref="wake_ref", wake="wake_never"))
    assert_refused(result, "never settles")


def test_cli_rejects_output_charge_reversed(tmp_path):
    copy_cases(tmp_path, reuse_on="reuse_on", reuse_off="reuse_off")
    rewrite(tmp_path / "reuse_off.dat", negated("iout"))
    result = run("reuse", tmp_path)
    assert_refused(result, "reuse_off.dat: output charge not positive")


def test_cli_rejects_too_few_pdown_cycles(tmp_path):
    result = run("pdown", copy_cases(tmp_path, pdown="pdown"), "--cycles", "40")
    assert result.returncode != 0
    assert result.stdout == ""


def steps_of(count):
    def change(rows):
        column = rows[0].index("steps")
        return [rows[0]] + [row[:column] + [str(count)] + row[column + 1:] for row in rows[1:]]
    return change


def rows_dropped(rows):
    return rows[:50] + rows[60:]


@pytest.mark.parametrize("change, message", [
    (steps_of(95), "steps column says 95, the record holds 160 rows"),
    (steps_of(152.5), "steps column says 152.5"),
    (rows_dropped, "steps column says 160, the record holds 150 rows"),
    (text_in("iout", row=20), "not a number"),
    (dropped("iring"), "missing column iring"),
    (dropped("stop"), "missing column stop"),
    (cut_short(row=20), "8 values under 9 names"),
])
def test_cli_coldstart_rejects_garbled_record(tmp_path, change, message):
    rewrite(copy_cases(tmp_path, coldstart="coldstart") / "coldstart.dat", change)
    assert_refused(run("coldstart", tmp_path), message)


# CLEAN STOP

def test_cli_backflow(tmp_path):
    result = run("backflow", copy_cases(tmp_path, backflow="backflow"))
    rows = len((CASES / "backflow.dat").read_text().splitlines()) - 1
    assert figures(result) == pytest.approx({
        "cs_backflow_na": 0.4, "cs_ivout_na": 0.4, "cs_periods": 37, "steps": rows,
    }, rel=1e-6)


def test_cli_backflow_is_a_magnitude(tmp_path):
    found = figures(run("backflow", copy_cases(tmp_path, backflow="backflow_reversed")))
    assert found["cs_backflow_na"] == pytest.approx(0.4, rel=1e-6)
    assert found["cs_ivout_na"] == pytest.approx(-0.4, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("backflow_never_ran", "the ring ran 5 periods before STOP rose, need 20"),
    ("backflow_ring_runs", "the ring still runs in the window"),
    ("backflow_late_isolation", "ISO_ON not high through the window"),
])
def test_cli_backflow_refuses_a_stop_not_as_in_a_start(tmp_path, name, message):
    assert_refused(run("backflow", copy_cases(tmp_path, backflow=name)), message)


def zeroed(name):
    def change(rows):
        column = rows[0].index(name)
        return [rows[0]] + [row[:column] + ["0"] + row[column + 1:] for row in rows[1:]]
    return change


@pytest.mark.parametrize("change, message", [
    (zeroed("en"), "EN not high through the window"),
    (zeroed("stop"), "STOP not high through the window"),
    (zeroed("iso_on"), "ISO_ON not high through the window"),
    (dropped("cs_ivout"), "missing column cs_ivout"),
    (dropped("steps"), "missing column steps"),
    (steps_of(95), "steps column says 95"),
    (text_in("cs_ivout", row=20), "not a number"),
    (clock_stopped, "no clock edge"),
])
def test_cli_backflow_rejects_garbled_record(tmp_path, change, message):
    rewrite(copy_cases(tmp_path, backflow="backflow") / "backflow.dat", change)
    assert_refused(run("backflow", tmp_path), message)


def test_cli_backflow_missing_record(tmp_path):
    assert_refused(run("backflow", tmp_path), "backflow.dat: no such file")


def test_step_count_must_be_one_value():
    with pytest.raises(MeasureError, match="not one value"):
        measure.step_count(np.array([3.0, 3.0, 4.0]))


# RUNT PULSES

PERIOD = 5e-6
RAMP = 1e-9


def spans_signal(spans, stop, high=1.6):
    times, values = [0.0], [0.0]
    for rise, fall in spans:
        times += [rise, rise + RAMP, fall, fall + RAMP]
        values += [0.0, high, high, 0.0]
    return np.array(times + [stop]), np.array(values + [0.0])


# EN high from 1.0 to 8.0 periods, half a period from any rising edge of CLK; PON follows each of
# its edges 2 ns after the third rising edge of CLK, at 3.5 and 10.5 periods.
ENABLE = [(1.0 * PERIOD, 8.0 * PERIOD)]
POWERED = [(3.5 * PERIOD + 2e-9, 10.5 * PERIOD + 2e-9)]


def write_runt(directory, gated_spans, cycles=20, enable=ENABLE, powered=POWERED):
    """CLK high from the middle of each period, CKG high over gated_spans, EN over enable and PON
    over powered."""
    stop = cycles * PERIOD
    clock = spans_signal([((k + 0.5) * PERIOD, (k + 1) * PERIOD) for k in range(cycles - 1)], stop)
    signals = [clock] + [spans_signal(spans, stop) for spans in (gated_spans, enable, powered)]
    time = np.unique(np.concatenate([signal[0] for signal in signals]))
    columns = [np.interp(time, *signal) for signal in signals]
    rows = ["time clk ckg en pon"] + [" ".join([f"{t:.9e}"] + [f"{column[k]:.6e}" for column in columns])
                                      for k, t in enumerate(time)]
    (directory / "runt.dat").write_text("\n".join(rows) + "\n")
    return directory


BURST = [((k + 0.5) * PERIOD, (k + 1) * PERIOD) for k in range(4, 10)]


@pytest.mark.parametrize("gated_spans, runts, pulses", [
    (BURST, 0, 6),
    (BURST + [(12.2 * PERIOD, 12.22 * PERIOD)], 1, 7),                                 # short high pulse
    (BURST + [(12.5 * PERIOD, 13.2 * PERIOD), (13.21 * PERIOD, 15 * PERIOD)], 1, 8),   # short low dip
    (BURST[:2] + [(6.5 * PERIOD, 6.7 * PERIOD), (6.71 * PERIOD, 7 * PERIOD)] + BURST[3:], 3, 7),  # dip and both halves
])
def test_cli_runt_counts_short_pulses(tmp_path, gated_spans, runts, pulses):
    result = run("runt", write_runt(tmp_path, gated_spans))
    assert figures(result) == {"runt_pulses": runts, "ckg_pulses": pulses}


def test_cli_runt_needs_a_whole_pulse(tmp_path):
    result = run("runt", write_runt(tmp_path, []))
    assert result.returncode != 0
    assert "CKG makes no whole pulse" in result.stderr


def powered_from(rise, fall):
    """PON from 2 ns after the rising edge of CLK at `rise` periods to 2 ns after the one at `fall`."""
    return [(rise * PERIOD + 2e-9, fall * PERIOD + 2e-9)]


@pytest.mark.parametrize("enable, powered, message", [
    (ENABLE, powered_from(3.5, 9.5), "PON falls after rising edge 2 of CLK from EN's fall at 40 us, not 3"),
    (ENABLE, powered_from(4.5, 10.5), "PON rises after rising edge 4 of CLK from EN's rise at 5.001 us, not 3"),
    (ENABLE, [], "PON does not rise after EN's rise at 5.001 us"),
    ([(1.2 * PERIOD, 8.0 * PERIOD)], powered_from(2.5, 10.5),
     "PON rises after rising edge 2 of CLK from EN's rise at 6 us, not 3"),
])
def test_cli_runt_refuses_a_misread_synchroniser(tmp_path, enable, powered, message):
    result = run("runt", write_runt(tmp_path, BURST, enable=enable, powered=powered))
    assert_refused(result, f"runt.dat: {message}")


@pytest.mark.parametrize("rise", [1.5 * PERIOD - 2e-9, 1.5 * PERIOD + 2e-9])
@pytest.mark.parametrize("pon", [3.5, 4.5])
def test_cli_runt_lets_an_edge_near_clk_go_either_way(tmp_path, rise, pon):
    # EN crossing within a few ns of CLK's crossing at 1.5 periods: PON one edge either side
    result = run("runt", write_runt(tmp_path, BURST, enable=[(rise, 8.0 * PERIOD)], powered=powered_from(pon, 10.5)))
    assert figures(result) == {"runt_pulses": 0, "ckg_pulses": 6}


@pytest.mark.parametrize("change, message", [
    (text_in("ckg", row=20), "not a number: 'abc'"),
    (cut_short(row=20), "4 values under 5 names"),
    (dropped("ckg"), "missing column ckg"),
    (dropped("en"), "missing column en"),
    (dropped("pon"), "missing column pon"),
    (clock_stopped, "no clock edge"),
    (first_cycle_only, "shorter than one whole clock cycle"),
])
def test_cli_runt_rejects_garbled_record(tmp_path, change, message):
    rewrite(write_runt(tmp_path, BURST) / "runt.dat", change)
    result = run("runt", tmp_path)
    assert_refused(result, message)


def test_cli_runt_rejects_missing_file(tmp_path):
    result = run("runt", tmp_path)
    assert_refused(result, "runt.dat: no such file")


# VOUT_OK THRESHOLDS

@pytest.mark.parametrize("name, rise, fall", [
    ("vok", 1.12, 1.04),
    ("vok_swapped", 1.04, 1.12),        # a falling threshold above the rising one: negative hysteresis
])
def test_cli_vok_thresholds(tmp_path, name, rise, fall):
    result = run("vok", copy_cases(tmp_path, vok=name))
    assert figures(result) == pytest.approx({
        "vok_rise_v": rise, "vok_fall_v": fall, "vok_hysteresis_v": rise - fall,
        "vok_false_high": 0, "idet_na": 1.5,
    }, abs=1e-4)


def test_cli_vok_counts_false_highs(tmp_path):
    result = run("vok", copy_cases(tmp_path, vok="vok_false_high"))
    assert figures(result) == pytest.approx({
        "vok_rise_v": 1.12, "vok_fall_v": 1.04, "vok_hysteresis_v": 0.08,
        "vok_false_high": 6, "idet_na": 1.5,
    }, abs=1e-4)


def test_false_highs_only_below_the_limit():
    vout = np.array([0.5, 0.89, 0.9, 1.2])
    assert measure.false_highs(vout, vout, 0 * vout) == 2
    assert measure.false_highs(vout, 0 * vout, vout) == 2
    assert measure.false_highs(vout, vout, vout) == 2
    assert measure.false_highs(vout, 0.49 * vout, 0.49 * vout) == 0


def test_cli_vok_rejects_record_without_rise(tmp_path):
    assert_refused(run("vok", copy_cases(tmp_path, vok="vok_never")), "VOUT_OK never rises")


def stays_high(rows):
    vout, vok = rows[0].index("vout"), rows[0].index("vok")
    rise = next(k for k, row in enumerate(rows[1:], 1) if float(row[vok]) > 0)
    for row in rows[rise:]:
        row[vok] = row[vout]
    return rows


def supply_moving(rows):
    rows[-1][rows[0].index("vidle")] = "1.5"
    return rows


@pytest.mark.parametrize("change, message", [
    (text_in("vok", row=5), "not a number: 'abc'"),
    (cut_short(row=5), "5 values under 6 names"),
    (dropped("vok"), "missing column vok"),
    (dropped("idet"), "missing column idet"),
    (stays_high, "VOUT_OK never falls"),
    (supply_moving, "supply moves"),
])
def test_cli_vok_rejects_garbled_record(tmp_path, change, message):
    rewrite(copy_cases(tmp_path, vok="vok") / "vok.dat", change)
    assert_refused(run("vok", tmp_path), message)


def test_cli_vok_rejects_missing_file(tmp_path):
    assert_refused(run("vok", tmp_path), "vok.dat: no such file")


# VOUT_OK ON RAMPS

@pytest.mark.parametrize("name, rise, fall", [
    ("vok_ramps", 1.15, 0.98),
    ("vok_ramps_swapped", 0.95, 1.02),  # a falling threshold above the rising one still gives figures
])
def test_cli_vok_ramps(tmp_path, name, rise, fall):
    result = run("vok_ramps", copy_cases(tmp_path, vok_ramps=name))
    assert figures(result) == pytest.approx({
        "vok_rise_start_v": rise, "vok_fall_drain_v": fall, "stop_fall_drain_v": 0.97, "vok_ramp_edges": 2,
    }, abs=1e-5)


@pytest.mark.parametrize("name, message", [
    ("vok_ramps_never", "VOUT_OK never rises through VOUT/2 while VOUT climbs"),
    ("vok_ramps_stays_high", "VOUT_OK never falls through VOUT/2 in the drain"),
    ("vok_ramps_glitch", "VOUT_OK falls at VOUT 1.3 V before the drain starts"),
    ("vok_ramps_rises_again", "VOUT_OK rises again at VOUT 0.9 V after its fall in the drain"),
    ("vok_ramps_no_drain", "the drain marker never rises"),
])
def test_cli_vok_ramps_refuses(tmp_path, name, message):
    assert_refused(run("vok_ramps", copy_cases(tmp_path, vok_ramps=name)), f"vok_ramps.dat: {message}")


@pytest.mark.parametrize("change, message", [
    (text_in("vok", row=5), "not a number: 'abc'"),
    (cut_short(row=5), "4 values under 5 names"),
    (dropped("vok"), "missing column vok"),
    (dropped("stop"), "missing column stop"),
    (dropped("drain"), "missing column drain"),
    (zeroed("stop"), "STOP never falls through VOUT/2 in the drain"),
])
def test_cli_vok_ramps_rejects_garbled_record(tmp_path, change, message):
    rewrite(copy_cases(tmp_path, vok_ramps="vok_ramps") / "vok_ramps.dat", change)
    assert_refused(run("vok_ramps", tmp_path), message)


def test_cli_vok_ramps_rejects_missing_file(tmp_path):
    assert_refused(run("vok_ramps", tmp_path), "vok_ramps.dat: no such file")


# VOUT_OK THROUGH A DIP

@pytest.mark.parametrize("name, falls, ratio", [
    ("vok_dip", 0, 0.7),
    ("vok_dip_falls", 1, 0.0),          # falls in the dip and rises again: counted, not refused
])
def test_cli_vok_dip(tmp_path, name, falls, ratio):
    result = run("vok_dip", copy_cases(tmp_path, vok_dip=name))
    assert figures(result) == pytest.approx({
        "vok_dip_falls": falls, "vok_dip_ratio_min": ratio, "vok_dip_level_v": 1.10, "vok_dip_floor_v": 1.05,
    }, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("vok_dip_never", "VOUT_OK never rises through VOUT/2"),
    ("vok_dip_late", "VOUT_OK first rises at 27.2 ms, not before the dip at 27 ms"),
])
def test_cli_vok_dip_refuses(tmp_path, name, message):
    assert_refused(run("vok_dip", copy_cases(tmp_path, vok_dip=name)), f"vok_dip.dat: {message}")


@pytest.mark.parametrize("change, message", [
    (text_in("vok", row=5), "not a number: 'abc'"),
    (cut_short(row=5), "4 values under 5 names"),
    (dropped("vok"), "missing column vok"),
    (dropped("dip"), "missing column dip"),
    (zeroed("dip"), "the dip marker never rises"),
])
def test_cli_vok_dip_rejects_garbled_record(tmp_path, change, message):
    rewrite(copy_cases(tmp_path, vok_dip="vok_dip") / "vok_dip.dat", change)
    assert_refused(run("vok_dip", tmp_path), message)


def test_cli_vok_dip_rejects_missing_file(tmp_path):
    assert_refused(run("vok_dip", tmp_path), "vok_dip.dat: no such file")


# VOUT_OK THROUGH A HELD LEVEL

@pytest.mark.parametrize("name, low, ratio", [
    ("vok_held", 0, 0.8),
    ("vok_held_falls", 2, 0.0),
    ("vok_held_stop_falls", 2, 0.8),    # STOP low with VOUT_OK high: counted all the same
])
def test_cli_vok_held(tmp_path, name, low, ratio):
    result = run("vok_held", copy_cases(tmp_path, vok_held=name))
    assert figures(result) == pytest.approx({
        "vok_held_low": low, "vok_held_ratio_min": ratio, "vok_held_level_v": 1.00,
    }, abs=1e-6)


def test_cli_vok_held_fall_in_the_descent(tmp_path):
    result = run("vok_held", copy_cases(tmp_path, vok_held="vok_held_descent"))
    assert figures(result) == pytest.approx({
        "vok_held_low": 2, "vok_held_ratio_min": 0.0, "vok_held_level_v": 1.1425,
    }, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("vok_held_never", "VOUT_OK never rises through VOUT/2 before the descent"),
    ("vok_held_short", "the record ends at 30 ms, before the hold has run its length"),
])
def test_cli_vok_held_refuses(tmp_path, name, message):
    assert_refused(run("vok_held", copy_cases(tmp_path, vok_held=name)), f"vok_held.dat: {message}")


@pytest.mark.parametrize("change, message", [
    (text_in("vok", row=5), "not a number: 'abc'"),
    (cut_short(row=5), "4 values under 5 names"),
    (dropped("stop"), "missing column stop"),
    (dropped("hold"), "missing column hold"),
    (zeroed("hold"), "the hold marker never rises"),
])
def test_cli_vok_held_rejects_garbled_record(tmp_path, change, message):
    rewrite(copy_cases(tmp_path, vok_held="vok_held") / "vok_held.dat", change)
    assert_refused(run("vok_held", tmp_path), message)


def test_cli_vok_held_rejects_missing_file(tmp_path):
    assert_refused(run("vok_held", tmp_path), "vok_held.dat: no such file")


# BROWN-OUT

BROWNOUT_FIGURES = {
    "vout_load_start_v": 1.15, "vout_min_v": 0.85, "vout_at_vok_fall_v": 1.04,
    "t_vok_rise_after_load_ms": 1.0, "vout_at_vok_rise_v": 1.13, "t_ready_after_load_ms": 1.15,
    "vok_transitions": 2,
}


def test_cli_brownout(tmp_path):
    result = run("brownout", copy_cases(tmp_path, brownout="brownout"))
    assert figures(result) == pytest.approx(BROWNOUT_FIGURES, abs=1e-4)


def test_cli_brownout_counts_chatter(tmp_path):
    result = run("brownout", copy_cases(tmp_path, brownout="brownout_chatter"))
    assert figures(result) == pytest.approx(dict(BROWNOUT_FIGURES, vok_transitions=4), abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("brownout_no_fall", "VOUT_OK never falls through VOUT/2 after the load starts"),
    ("brownout_no_return", "VOUT_OK never rises again through VOUT/2 after its fall"),
    ("brownout_not_ready", "READY never rises again after VOUT_OK"),
])
def test_cli_brownout_refuses(tmp_path, name, message):
    assert_refused(run("brownout", copy_cases(tmp_path, brownout=name)), f"brownout.dat: {message}")


def ready_late(rows):
    ready = rows[0].index("ready")
    for row in rows[1:]:
        if float(row[0]) < 250e-6:
            row[ready] = "0"
    return rows


@pytest.mark.parametrize("change, message", [
    (text_in("vout_ok", row=5), "not a number: 'abc'"),
    (cut_short(row=5), "8 values under 9 names"),
    (dropped("vout_ok"), "missing column vout_ok"),
    (dropped("load"), "missing column load"),
    (zeroed("load"), "the load marker never rises"),
    (ready_late, "READY not high at the load's start"),
])
def test_cli_brownout_rejects_garbled_record(tmp_path, change, message):
    rewrite(copy_cases(tmp_path, brownout="brownout") / "brownout.dat", change)
    assert_refused(run("brownout", tmp_path), message)


def test_cli_brownout_rejects_missing_file(tmp_path):
    assert_refused(run("brownout", tmp_path), "brownout.dat: no such file")


# CASE FILES

def test_cases_are_up_to_date(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True, timeout=60)
    for made in sorted(tmp_path.glob("*.dat")):
        assert made.read_bytes() == (CASES / made.name).read_bytes(), made.name
    assert {path.name for path in tmp_path.glob("*.dat")} == {path.name for path in CASES.glob("*.dat")}
