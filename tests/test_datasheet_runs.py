import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The package is not installed and the script is no module; pytest puts only tests/ on the path.
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_runs
from emmer_lift import measure


def write_scaled(source, target, **factors):
    """A copy of a case record with some columns multiplied by a factor."""
    table = measure.load_table(CASES / source)
    names = list(table)
    rows = zip(*(table[name] * factors.get(name, 1.0) for name in names))
    lines = [" ".join(names)] + [" ".join(repr(float(value)) for value in row) for row in rows]
    target.write_text("\n".join(lines) + "\n")


# STEADY POINTS

def test_steady_point_takes_the_bench_figures(tmp_path):
    shutil.copy(CASES / "steady.dat", tmp_path / "steady.dat")
    row = datasheet_runs.steady_row(tmp_path, "tt", 0.40, 1.15)
    assert row["status"] == "ok"
    assert row["iout_ua"] == pytest.approx(0.8, rel=1e-5)
    assert row["ipv_ua"] == pytest.approx(5.0, rel=1e-5)
    assert row["eff_pct"] == pytest.approx(46.0, rel=1e-5)


def test_negative_photodiode_current_keeps_the_net_current(tmp_path):
    write_scaled("steady.dat", tmp_path / "steady.dat", ipv=-1.0, iout=-2.0)
    row = datasheet_runs.steady_row(tmp_path, "ff_hot", 0.40, 1.6)
    assert row["status"] == "no efficiency"
    assert "input power not positive" in row["note"]
    assert row["iout_ua"] == pytest.approx(-1.6, rel=1e-5)
    assert row["ipv_ua"] == pytest.approx(-5.0, rel=1e-5)
    assert row["iclk_ua"] == pytest.approx(0.2, rel=1e-5)
    assert "eff_pct" not in row


def test_other_fault_fails_the_point(tmp_path):
    write_scaled("steady.dat", tmp_path / "steady.dat", p3=0.0)
    row = datasheet_runs.steady_row(tmp_path, "tt", 0.40, 1.15)
    assert row["status"] == "failed"
    assert "p3 never crosses" in row["note"]


def test_missing_record_fails_the_point(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n")
    row = datasheet_runs.steady_row(tmp_path, "ss_cold", 0.40, 0.5)
    assert row["status"] == "failed"
    assert "steady.dat: no such file" in row["note"]
    assert "Timestep too small" in row["note"]


# WAKE-UP

def test_wake_cycles_are_numbered_as_the_bench_counts(tmp_path):
    for name in ("wake.dat", "wake_ref.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    row, cycles = datasheet_runs.wake_rows(tmp_path, "tt", 0.40, 1.10)
    assert row["status"] == "ok"
    assert row["cycles"] == 9
    level = 0.9 * row["iref_ua"]
    current = {line["cycle"]: line["iout_ua"] for line in cycles}
    assert current[8] < level <= current[9]
    assert current[6] >= level > current[5]


def test_wake_that_never_settles_fails(tmp_path):
    shutil.copy(CASES / "wake_never.dat", tmp_path / "wake.dat")
    shutil.copy(CASES / "wake_ref.dat", tmp_path / "wake_ref.dat")
    row, cycles = datasheet_runs.wake_rows(tmp_path, "ss_cold", 0.40, 1.10)
    assert row["status"] == "failed"
    assert "never settles" in row["note"]
    assert cycles
