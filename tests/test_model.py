import math

import numpy as np
import pytest

from emmer_lift.model import (PUMP_CAPS, SWITCHES, ClockLevel, ModelError, Photodiode, Pump, Table1D, Table2D,
                              TheveninSource, level_at, steady, thermal_voltage)

VPV = 0.4
CAP = 20e-12
PERIOD = 5e-6
SMALL = 100e-15                 # wiring on VPV, the DC nodes and VCORE
PMOS = {2, 3, 6, 7, 10, 11}     # positions of the stage PMOS in SWITCHES
FOURTH_CELL = {12, 13}


# IDEAL PARTS
# A switch conducts 1 mS once its gate passes a threshold beyond the bulk-side node. Near the
# open-circuit point the neighbour's gate drive is 0.7..0.8 V on and 0.3..0.4 V off. The reuse
# share moves every gate by VPV / 2 = 0.2 V towards conduction, so with reuse the thresholds sit
# above 0.55 V, and 0.65 V on the plate-gated stage 1 PMOS.

def ideal_switch(polarity, threshold=0.5, conductance=1e-3):
    u = np.round(np.arange(-2, 2.0001, 0.01), 6)
    gate, terminal = np.meshgrid(u, u, indexing="ij")
    if polarity == "n":
        on = 1 / (1 + np.exp(-(gate - threshold) / 0.01))
    else:
        on = 1 / (1 + np.exp((gate + threshold) / 0.01))
    return Table2D(f"ideal {polarity}", u, u, -conductance * on * terminal)


def ideal_pump(alpha=0.0, reuse=False):
    nmos, pmos = ideal_switch("n", 0.6 if reuse else 0.5), ideal_switch("p", 0.6 if reuse else 0.5)
    plate_gated, cell = ideal_switch("p", 0.65 if reuse else 0.5), ideal_switch("n", 0.3 if reuse else 0.2)
    tables = {key: pmos if k in PMOS else cell if k in FOURTH_CELL else nmos for k, key in enumerate(SWITCHES)}
    tables[SWITCHES[2]] = tables[SWITCHES[3]] = plate_gated
    caps = {node: CAP for node in PUMP_CAPS} | {"A4": CAP, "B4": CAP}
    parasitic = {node: SMALL for node in ("VPV", "D1", "D2", "VCORE")}
    parasitic |= {"BPA": alpha * 3 * CAP + SMALL, "BPB": alpha * 3 * CAP + SMALL}
    return Pump(tables, caps, parasitic, period=PERIOD)


def ideal_level(vout, conductance=1e-2, clock_charge=0.0):
    v = np.round(np.arange(-0.5, 2.0001, 0.01), 6)
    first, second = np.meshgrid(v, v, indexing="ij")
    difference = np.round(np.arange(-1, 1.0001, 0.01), 6)
    return ClockLevel(vout=vout,
                      driver_high=Table2D("high", v, v, conductance * (first - second)),
                      driver_low=Table2D("low", v, v, -conductance * second),
                      reuse_a=Table2D("reuse a", v, v, conductance * (second - first)),
                      reuse_b=Table2D("reuse b", v, v, conductance * (first - second)),
                      iso=Table1D("iso", difference, conductance * difference),
                      drive_time=2.4e-6, reuse_time=50e-9, clock_charge=clock_charge)


def run(vout, alpha=0.0, reuse=False, clock_charge=0.0):
    return steady(ideal_pump(alpha, reuse), ideal_level(vout, clock_charge=clock_charge),
                  TheveninSource(VPV, 1.0), reuse=reuse)


# SLOW-SWITCHING LIMIT

@pytest.fixture(scope="module")
def near_open_circuit():
    return run(1.45), run(1.50)


def test_output_resistance_is_three_over_two_f_c(near_open_circuit):
    low, high = near_open_circuit
    resistance = (high.vout - low.vout) / (low.iout - high.iout)
    assert resistance == pytest.approx(3 / (2 * CAP / PERIOD), rel=0.03)


def test_open_circuit_voltage_is_four_vpv(near_open_circuit):
    low, high = near_open_circuit
    slope = (high.vout - low.vout) / (low.iout - high.iout)
    assert high.vout + high.iout * slope == pytest.approx(4 * VPV, abs=0.01)


def test_input_charge_is_four_times_output_charge(near_open_circuit):
    low, _ = near_open_circuit
    assert low.ipv / low.iout == pytest.approx(4, rel=0.03)


def test_clock_charge_comes_off_the_net_current():
    base, loaded = run(1.45), run(1.45, clock_charge=0.1e-6 * PERIOD)
    assert base.iout - loaded.iout == pytest.approx(0.1e-6, rel=1e-6)
    assert loaded.iout_gross == pytest.approx(base.iout_gross, rel=1e-6)


# BOTTOM-PLATE PARASITIC AND REUSE

@pytest.fixture(scope="module")
def plate_runs():
    return {(alpha, reuse): run(1.45, alpha=alpha, reuse=reuse) for alpha in (0.0, 0.05) for reuse in (False, True)}


def test_alpha_adds_alpha_c_vpv_per_cap_and_cycle(plate_runs):
    extra = (plate_runs[0.05, False].ipv - plate_runs[0.0, False].ipv) * PERIOD
    assert extra == pytest.approx(6 * 0.05 * CAP * VPV, rel=0.05)


def test_reuse_halves_the_plate_parasitic_charge(plate_runs):
    without = plate_runs[0.05, False].ipv - plate_runs[0.0, False].ipv
    shared = plate_runs[0.05, True].ipv - plate_runs[0.0, True].ipv
    assert shared / without == pytest.approx(0.5, abs=0.05)


# PHOTODIODE

@pytest.mark.parametrize("shunt", [1e15, 1e6, 1e5])
def test_photodiode_open_circuit_voltage_solves_the_junction(shunt):
    diode = Photodiode(photocurrent=2e-6, saturation_current=1e-12, ideality=1.1, capacitance=1e-9,
                       shunt=shunt, temp_c=27)
    v = diode.open_circuit_voltage()
    slope = 1.1 * thermal_voltage(27)
    assert 1e-12 * (math.exp(v / slope) - 1) + v / shunt == pytest.approx(2e-6, rel=1e-9)
    if shunt == 1e15:
        assert v == pytest.approx(slope * math.log(1 + 2e6), rel=1e-6)


def test_shunt_lowers_the_open_circuit_voltage():
    voltages = [Photodiode(2e-6, 1e-12, 1.1, 1e-9, shunt, 27).open_circuit_voltage() for shunt in (1e15, 1e5)]
    assert voltages[1] < voltages[0] - 0.01


def test_thermal_voltage_at_room_temperature():
    assert thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


# BAD PARAMETERS

def test_negative_capacitance_is_refused():
    pump = ideal_pump()
    with pytest.raises(ModelError, match="capacitance of A1"):
        Pump(pump.switch_tables, pump.caps | {"A1": -1e-12}, pump.parasitic)


def test_negative_parasitic_is_refused():
    pump = ideal_pump()
    with pytest.raises(ModelError, match="capacitance of D1"):
        Pump(pump.switch_tables, pump.caps, pump.parasitic | {"D1": -1e-15})


def test_missing_switch_table_is_refused():
    pump = ideal_pump()
    tables = dict(pump.switch_tables)
    del tables[SWITCHES[4]]
    with pytest.raises(ModelError, match="no table for switch"):
        Pump(tables, pump.caps, pump.parasitic)


def test_table_that_misses_the_operating_point_is_refused():
    pump = ideal_pump()
    narrow = np.round(np.arange(-0.3, 0.3001, 0.01), 6)
    gate, terminal = np.meshgrid(narrow, narrow, indexing="ij")
    table = Table2D("narrow", narrow, narrow, -1e-3 * terminal * (gate > 0.1))
    tables = {key: table for key in SWITCHES}
    with pytest.raises(ModelError, match="outside the table"):
        steady(Pump(tables, pump.caps, pump.parasitic), ideal_level(1.45), TheveninSource(VPV, 1.0), max_cycles=2)


def test_table_on_a_ragged_grid_is_refused():
    with pytest.raises(ModelError, match="not uniform"):
        Table1D("ragged", [0.0, 0.1, 0.3], [0.0, 1.0, 2.0])


def test_photodiode_with_negative_capacitance_is_refused():
    with pytest.raises(ModelError, match="capacitance"):
        Photodiode(2e-6, 1e-12, 1.1, -1e-9, 1e6, 27)


def test_clock_level_outside_its_table_is_refused():
    with pytest.raises(ModelError, match="outside the clock-level table"):
        level_at([ideal_level(1.0), ideal_level(1.3)], 1.45)


def test_clock_level_between_tables_is_linear():
    low, high = ideal_level(1.0, clock_charge=1e-13), ideal_level(1.3, clock_charge=4e-13)
    middle = level_at([high, low], 1.1)
    assert middle.clock_charge == pytest.approx(2e-13)
    assert middle.iso(0.1)[0] == pytest.approx(low.iso(0.1)[0])
