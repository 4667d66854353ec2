# ============================================================================
# test_tables.py      one table point measured on synthetic waveforms
# ============================================================================

import numpy as np
import pytest

from char import cells, tables
from char.tables import Point, TableError
from char.waves import WaveError

VDD = 1.2
LEVELS = {"A": (0.90, 1.17), "A_N": (0.90, 1.17)}
LOGIC = cells.LOGIC["ipcalm_buf_1"]
RISE, FALL = cells.events(LOGIC)
POINT = Point(0.06, 0.01)
STATIC_A = 100e-6
NS = 1e-9


def ramp(time, start, stop, first, last):
    return np.interp(time, [start, stop], [first, last])


def synthetic(event, out_start_ns=0.12, out_ramp_ns=0.05, pulse_fc=0.0, input_fc=4.0, drift=0.0):
    """Waveforms of an event: inputs on the point's ramp, outputs on linear
    ramps, a supply current pulse of pulse_fc above the static current, and
    an input charge of input_fc times the input swing."""
    time = np.linspace(0, POINT.stop_ns * NS, 20001)
    t1 = tables.RAMP_START_NS * NS
    t2 = t1 + POINT.ramp_ns * NS
    a_rises = event.edge == "rise"
    data = {"time": time}
    data["v(a)"] = ramp(time, t1, t2, *((0.90, 1.17) if a_rises else (1.17, 0.90)))
    data["v(a_n)"] = ramp(time, t1, t2, *((1.17, 0.90) if a_rises else (0.90, 1.17)))
    o1, o2 = out_start_ns * NS, (out_start_ns + out_ramp_ns) * NS
    y = ramp(time, o1, o2, *((0.83, 1.19) if a_rises else (1.19, 0.83)))
    y = y + drift * time / time[-1]
    data["v(y)"], data["v(y_n)"] = y, 2.02 - y

    # charge pulses spread over the input ramp
    width = t2 - t1
    shape = np.where((time >= t1) & (time <= t2), 1.0 / width, 0.0)
    sign = 1 if a_rises else -1
    data["i(va)"] = -sign * input_fc * 1e-15 * 0.27 * shape
    data["i(va_n)"] = sign * input_fc * 1e-15 * 0.27 * shape
    data["i(vvdd)"] = -(STATIC_A + pulse_fc * 1e-15 * shape)
    data["i(vvss)"] = STATIC_A + 0 * time
    return data


def test_delays_are_the_output_less_the_input_crossing():
    result = tables.measure(synthetic(RISE), RISE, POINT, LEVELS, VDD)
    input_50 = tables.RAMP_START_NS + POINT.ramp_ns / 2
    output_50 = 0.12 + 0.05 / 2
    expected = (output_50 - input_50) * NS
    for key in [("A", "Y"), ("A_N", "Y"), ("A", "Y_N"), ("A_N", "Y_N")]:
        assert result["delay"][key] == pytest.approx(expected, abs=1e-14)


def test_slew_is_the_share_of_the_output_ramp():
    result = tables.measure(synthetic(RISE, out_ramp_ns=0.2), RISE, POINT, LEVELS, VDD)
    assert result["slew"]["Y"] == pytest.approx(0.12 * NS, rel=1e-3)
    assert result["slew"]["Y_N"] == pytest.approx(0.12 * NS, rel=1e-3)


def test_rise_and_fall_events_give_their_own_delays():
    early = tables.measure(synthetic(RISE, out_start_ns=0.10), RISE, POINT, LEVELS, VDD)
    late = tables.measure(synthetic(FALL, out_start_ns=0.20), FALL, POINT, LEVELS, VDD)
    assert late["delay"][("A", "Y")] - early["delay"][("A", "Y")] == pytest.approx(0.10 * NS, abs=1e-14)


def test_output_that_moves_the_wrong_way_fails():
    data = synthetic(RISE)
    data["v(y)"], data["v(y_n)"] = data["v(y_n)"], data["v(y)"]
    with pytest.raises(WaveError, match="rise goes"):
        tables.measure(data, RISE, POINT, LEVELS, VDD)


def test_output_still_moving_at_the_end_fails():
    # drift over the last tenth of the run, as a share of the swing
    limit = tables.SETTLED_SHARE * 0.36 * 10
    tables.measure(synthetic(RISE, drift=0.9 * limit), RISE, POINT, LEVELS, VDD)
    with pytest.raises(TableError, match="not settled"):
        tables.measure(synthetic(RISE, drift=1.1 * limit), RISE, POINT, LEVELS, VDD)


def test_energy_is_the_pulse_less_the_charged_load():
    result = tables.measure(synthetic(RISE, pulse_fc=3.0), RISE, POINT, LEVELS, VDD)
    pulse = 3.0e-15 * VDD
    load = POINT.load_pf * 1e-12 * VDD ** 2
    assert result["energy"] == pytest.approx(pulse - load, rel=1e-3)


def test_static_power_steps_at_the_input_crossing():
    time = np.linspace(0, 10, 1001)
    power = np.where(time < 4, 1.0, 2.0)
    assert tables._energy(time, power, 4.0) == pytest.approx(0.0, abs=1e-9)
    assert tables._energy(time, power, 6.0) == pytest.approx(2.0, abs=0.02)
    assert tables._energy(time, 3.0 - power, 6.0) == pytest.approx(-2.0, abs=0.02)


def test_pin_charge_over_swing_is_the_capacitance_in_both_directions():
    for event in (RISE, FALL):
        result = tables.measure(synthetic(event, input_fc=4.3), event, POINT, LEVELS, VDD)
        assert result["charge"]["A"] == pytest.approx(4.3e-15, rel=1e-3)
        assert result["charge"]["A_N"] == pytest.approx(4.3e-15, rel=1e-3)


def test_deck_steps_every_point_in_one_run():
    text, saved = tables.deck("ipcalm_buf_1", ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"], LOGIC, RISE,
                              tables.grid(), LEVELS, "Xbias VBN VDD VSS ipcalm_rbias_1", ["rbias.spice"], VDD,
                              "title")
    assert text.count("\ntran ") == len(tables.TRANSITIONS) * len(tables.LOADS)
    assert text.count("wrdata point") == text.count("\ntran ")
    assert "Xbias VBN VDD VSS ipcalm_rbias_1" in text
    assert saved[:4] == ["v(a)", "v(a_n)", "v(y)", "v(y_n)"]
    assert "va a 0 pwl(0 0.9 1 1.17)" in text and "va_n a_n 0 pwl(0 1.17 1 0.9)" in text


def test_ramp_length_follows_the_slew_thresholds():
    assert Point(0.06, 0.01).ramp_ns == pytest.approx(0.1)
