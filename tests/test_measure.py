import csv
from pathlib import Path

import numpy
import pytest

from assra import measure

CASES = Path(__file__).parent / "cases"


def table(name):
    rows = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    return {key: numpy.array([float(value) for value in column]) for key, *column in zip(*csv.reader(rows))}


def test_box_coefficient_of_a_known_parabola():
    data = table("tempco_parabola.csv")
    expected = 2.45e-4 / (data["vref_v"].mean() * 70) * 1e6
    assert measure.box_tc_ppm(data["temp_c"], data["vref_v"]) == pytest.approx(expected, rel=1e-3)
    assert 5.0 < expected < 6.0


def test_box_coefficient_does_not_depend_on_order():
    data = table("tempco_parabola.csv")
    forward = measure.box_tc_ppm(data["temp_c"], data["vref_v"])
    backward = measure.box_tc_ppm(data["temp_c"][::-1], data["vref_v"][::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("temps, volts", [([], []), ([0, 70], [0.6]), ([0, "x"], [0.6, 0.6]),
                                          ([0, 70], [0.6, float("nan")]), (None, None)])
def test_box_coefficient_refuses_missing_or_garbled_input(temps, volts):
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm(temps, volts)


def test_startup_of_a_known_power_up():
    data = table("startup_powerup.csv")
    ready_us, overshoot_pct = measure.startup(data["time_s"], data["vref_v"], data["ref_ok_v"], 3.3, 10e-6)
    # last bad sample at 460 us (0.605 V is 0.83% high, so 450 us at 1.17% is the last outside)
    assert ready_us == pytest.approx(450 - 10)
    assert overshoot_pct == pytest.approx((0.62 - 0.6) / 0.6 * 100)


def test_startup_ready_before_t0_gives_zero():
    data = table("startup_powerup.csv")
    ready_us, _ = measure.startup(data["time_s"], data["vref_v"], data["ref_ok_v"], 3.3, 800e-6)
    assert ready_us == 0


def test_startup_never_ready_gives_the_run_length():
    data = table("startup_powerup.csv")
    ready_us, _ = measure.startup(data["time_s"], data["vref_v"], numpy.zeros_like(data["time_s"]), 3.3, 10e-6)
    assert ready_us == pytest.approx(1000)


def test_startup_early_ref_ok_pulse_fails():
    data = table("startup_powerup.csv")
    ref_ok = data["ref_ok_v"].copy()
    ref_ok[2] = 3.3
    ready_us, _ = measure.startup(data["time_s"], data["vref_v"], ref_ok, 3.3, 10e-6)
    assert ready_us == pytest.approx(1000)


def test_startup_refuses_garbled_input():
    data = table("startup_powerup.csv")
    with pytest.raises(measure.MeasureError):
        measure.startup(data["time_s"][::-1], data["vref_v"], data["ref_ok_v"], 3.3, 0)
    with pytest.raises(measure.MeasureError):
        measure.startup(data["time_s"], data["vref_v"][:-1], data["ref_ok_v"], 3.3, 0)


def test_hold_level_of_a_known_power_up():
    data = table("startup_hold.csv")
    hold, before = measure.hold_levels(data["time_s"], data["vref_v"], data["ref_ok_v"], 3.3, 50e-6)
    # the 0.90 V before t0 and the 0.75 V after the final rise are outside the window
    assert hold == pytest.approx(0.70)
    assert before == pytest.approx(0.90)


def test_level_before_ref_ok_ends_at_the_final_rise():
    data = table("startup_hold.csv")
    vref = data["vref_v"].copy()
    vref[1] = 0.5
    # the 0.75 V overshoot after the final rise is not part of it, the 0.70 V hold is
    _, before = measure.hold_levels(data["time_s"], vref, data["ref_ok_v"], 3.3, 50e-6)
    assert before == pytest.approx(0.70)
    _, before = measure.hold_levels(data["time_s"], vref, numpy.zeros(12), 3.3, 50e-6)
    assert before == pytest.approx(0.75)


def test_hold_level_does_not_depend_on_the_order_of_the_bumps():
    data = table("startup_hold.csv")
    # the later bump follows REF_OK's early pulse, so it counts only if the window ends at the final rise
    for first, second in ((0.70, 0.68), (0.68, 0.70)):
        vref = data["vref_v"].copy()
        vref[3], vref[7] = first, second
        hold, _ = measure.hold_levels(data["time_s"], vref, data["ref_ok_v"], 3.3, 50e-6)
        assert hold == pytest.approx(0.70)


def test_hold_level_starts_at_vref_interpolated_at_t0():
    data = table("startup_hold.csv")
    hold, _ = measure.hold_levels(data["time_s"], data["vref_v"], data["ref_ok_v"], 3.3, 250e-6)
    assert hold == pytest.approx(0.64)


def test_hold_level_runs_to_the_end_without_ref_ok():
    data = table("startup_hold.csv")
    hold, _ = measure.hold_levels(data["time_s"], data["vref_v"], numpy.zeros(12), 3.3, 50e-6)
    assert hold == pytest.approx(0.75)


def test_hold_level_after_ref_ok_is_vref_at_t0():
    data = table("startup_hold.csv")
    hold, _ = measure.hold_levels(data["time_s"], data["vref_v"], data["ref_ok_v"], 3.3, 450e-6)
    assert hold == pytest.approx(0.65)


@pytest.mark.parametrize("change", ["reversed", "short", "late", "nan", "text", "none"])
def test_hold_level_refuses_missing_or_garbled_input(change):
    data = table("startup_hold.csv")
    times, vref, ref_ok, vdd, t0 = data["time_s"], data["vref_v"], data["ref_ok_v"], 3.3, 50e-6
    if change == "reversed":
        times = times[::-1]
    elif change == "short":
        vref = vref[:-1]
    elif change == "late":
        t0 = 1e-3
    elif change == "nan":
        t0 = float("nan")
    elif change == "text":
        vdd = "3.3"
    else:
        ref_ok = None
    with pytest.raises(measure.MeasureError):
        measure.hold_levels(times, vref, ref_ok, vdd, t0)


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("1m", 1e-3), ("2.5m", 2.5e-3), ("10meg", 1e7), ("3.3", 3.3)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "fast"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)


def test_refok_invalid_time_of_a_known_dip():
    data = table("refok_brownout.csv")
    invalid = measure.refok_invalid_us(data["time_s"], data["vdd_v"], data["ref_ok_v"], data["vref_v"], 0.6)
    assert invalid == pytest.approx(30.0)


def test_refok_invalid_time_does_not_depend_on_the_order_of_the_bad_intervals():
    data = table("refok_brownout.csv")
    mirrored = data["time_s"][-1] - data["time_s"][::-1]
    invalid = measure.refok_invalid_us(mirrored, data["vdd_v"][::-1], data["ref_ok_v"][::-1], data["vref_v"][::-1], 0.6)
    assert invalid == pytest.approx(30.0)


def test_refok_high_at_low_supply_counts_against_the_instantaneous_supply():
    data = table("refok_brownout.csv")
    # judged against the final 3.3 V alone, REF_OK at 1.2 V would not count as high
    late = data["time_s"] >= 30e-6
    invalid = measure.refok_invalid_us(data["time_s"], data["vdd_v"], data["ref_ok_v"], data["vref_v"], 0.6)
    assert invalid - measure.refok_invalid_us(data["time_s"][late], data["vdd_v"][late], data["ref_ok_v"][late],
                                              data["vref_v"][late], 0.6) == pytest.approx(20.0)


def test_refok_valid_run_gives_zero():
    data = table("refok_brownout.csv")
    assert measure.refok_invalid_us(data["time_s"], data["vdd_v"], data["ref_ok_v"], numpy.full(11, 0.6), 0.6) == 0


@pytest.mark.parametrize("final", [float("nan"), 0, -0.6, "0.6", None])
def test_refok_invalid_time_refuses_a_bad_final_value(final):
    data = table("refok_brownout.csv")
    with pytest.raises(measure.MeasureError):
        measure.refok_invalid_us(data["time_s"], data["vdd_v"], data["ref_ok_v"], data["vref_v"], final)


def test_kicks_of_a_known_run():
    data = table("refok_brownout.csv")
    assert measure.kicks(data["time_s"], data["kicken_v"], data["vdd_v"]) == 2


def test_kicks_refuse_garbled_input():
    data = table("refok_brownout.csv")
    with pytest.raises(measure.MeasureError):
        measure.kicks(data["time_s"][::-1], data["kicken_v"], data["vdd_v"])
    with pytest.raises(measure.MeasureError):
        measure.kicks(data["time_s"], data["kicken_v"][:-1], data["vdd_v"])


def test_peak_current_and_its_duration():
    times = numpy.array([0, 1e-6, 2e-6, 3e-6, 4e-6])
    current = numpy.array([0, -10e-6, -10e-6, -1e-6, 0])
    peak, above = measure.peak_current(times, current, 5e-6)
    assert peak == pytest.approx(10e-6)
    assert above == pytest.approx(2.0)
