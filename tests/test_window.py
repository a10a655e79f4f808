import math
from pathlib import Path

import numpy
import pytest

from assra import measure, trim, window

ROOT = Path(__file__).resolve().parent.parent

# Supply up to 3.6 V in 1.5 ms, held for 1 ms, down to 0 V in 1 ms, 1 us samples
TIMES = numpy.linspace(0, 4e-3, 4001)
FALL_FROM = 2.5e-3
VDD = numpy.interp(TIMES, [0, 1.5e-3, FALL_FROM, 3.5e-3, 4e-3], [0, 3.6, 3.6, 0, 0])


def monitor(rise_v=2.8, fall_v=2.75):
    """A logic output whose distance to VDD/2 is linear in VDD, so the edges sit exactly at
    rise_v on the way up and fall_v on the way down."""
    threshold = numpy.where(TIMES < FALL_FROM, rise_v, fall_v)
    return numpy.clip(VDD / 2 + VDD - threshold, 0, VDD)


def reference(exit_v=1.98):
    """VREF of 0.6 V that drops in proportion to VDD below exit_v / 0.99."""
    return 0.6 * numpy.minimum(1, VDD / (exit_v / 0.99))


def test_edges_of_a_known_monitor():
    rises, falls = measure.logic_edges(TIMES, monitor(), VDD)
    assert [vdd for _, vdd in rises] == pytest.approx([2.8])
    assert [vdd for _, vdd in falls] == pytest.approx([2.75])
    assert rises[0][0] == pytest.approx(1.5e-3 * 2.8 / 3.6)


def test_edges_count_nothing_below_the_logic_floor():
    rises, falls = measure.logic_edges(TIMES, VDD.copy(), VDD)
    assert [vdd for _, vdd in rises] == pytest.approx([measure.LOGIC_FLOOR_V])
    assert [vdd for _, vdd in falls] == pytest.approx([measure.LOGIC_FLOOR_V])


def test_thresholds_of_a_known_monitor():
    assert measure.ramp_thresholds(TIMES, monitor(), VDD, FALL_FROM) == pytest.approx((2.8, 2.75))
    assert measure.ramp_thresholds(TIMES, monitor(2.95, 2.9), VDD, FALL_FROM) == pytest.approx((2.95, 2.9))


def test_thresholds_take_the_rise_held_into_the_plateau():
    signal = monitor()
    early = (VDD > 1.0) & (VDD < 1.2) & (TIMES < FALL_FROM)
    signal[early] = VDD[early]
    rises, _ = measure.logic_edges(TIMES, signal, VDD)
    assert len(rises) == 2
    assert measure.ramp_thresholds(TIMES, signal, VDD, FALL_FROM) == pytest.approx((2.8, 2.75))


def test_a_swapped_monitor_fails():
    with pytest.raises(measure.MeasureError, match="not high"):
        measure.ramp_thresholds(TIMES, VDD - monitor(), VDD, FALL_FROM)


def test_a_monitor_that_never_falls_fails():
    signal = numpy.where(TIMES < 1.5e-3 * 2.8 / 3.6, 0, 3.6)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.ramp_thresholds(TIMES, signal, numpy.maximum(VDD, 3.6 * (TIMES >= FALL_FROM)), FALL_FROM)


@pytest.mark.parametrize("signal", [None, [], [0.0], "3.3", [0.0, float("nan")] * 2000 + [0.0]])
def test_edges_refuse_missing_or_garbled_input(signal):
    with pytest.raises(measure.MeasureError):
        measure.logic_edges(TIMES, signal, VDD)


def test_edges_refuse_times_out_of_order():
    with pytest.raises(measure.MeasureError):
        measure.logic_edges(TIMES[::-1], monitor(), VDD)


def test_band_exit_of_a_known_reference():
    assert measure.band_exit_vdd(TIMES, reference(), VDD, 0.6, FALL_FROM) == pytest.approx(1.98)
    assert measure.band_exit_vdd(TIMES, reference(1.2), VDD, 0.6, FALL_FROM) == pytest.approx(1.2)


def test_band_exit_high_side():
    vref = 0.6 * numpy.maximum(1, 1 + (2.5 - VDD) * (TIMES >= FALL_FROM))
    assert measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM) == pytest.approx(2.49)


def test_band_exit_passes_over_a_short_kick():
    vref = reference(1.5)
    kick = (VDD > 2.34) & (VDD < 2.35) & (TIMES > FALL_FROM)
    vref[kick] = 0.55
    assert measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM) == pytest.approx(2.35, abs=0.004)
    assert measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM, lasting_s=10e-6) == pytest.approx(1.5)
    assert measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM, lasting_s=1e-6) == pytest.approx(2.35, abs=0.004)


def test_band_exit_counts_an_excursion_that_comes_back():
    # out for 100 us from VDD = 1.8 V, back in band, and out again for good at 1.2 V
    vref = reference(1.2)
    vref[(TIMES > 3e-3) & (TIMES < 3.1e-3)] = 0.65
    assert measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM, lasting_s=10e-6) == pytest.approx(1.8, abs=0.004)
    assert measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM, lasting_s=200e-6) == pytest.approx(1.2)


def test_band_exit_fails_when_every_exit_is_short():
    vref = numpy.full_like(TIMES, 0.6)
    vref[(TIMES > 3e-3) & (TIMES < 3.005e-3)] = 0.5
    assert measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM) == pytest.approx(1.8, abs=0.004)
    with pytest.raises(measure.MeasureError, match="for 10 us"):
        measure.band_exit_vdd(TIMES, vref, VDD, 0.6, FALL_FROM, lasting_s=10e-6)


@pytest.mark.parametrize("vref, final, start", [(numpy.full(4001, 0.6), 0.6, FALL_FROM),
                                                (reference(), 0.6, 0.0),
                                                (reference(), 0.0, FALL_FROM),
                                                (reference(), float("nan"), FALL_FROM),
                                                (reference()[:-1], 0.6, FALL_FROM)])
def test_band_exit_fails_without_an_exit(vref, final, start):
    with pytest.raises(measure.MeasureError):
        measure.band_exit_vdd(TIMES, vref, VDD, final, start)


def test_ramp_figures_of_a_known_run():
    ref_ok = monitor(2.9, 2.5)
    vtap = reference(1.5)
    vtap[(VDD > 2.49) & (VDD < 2.5) & (TIMES > FALL_FROM)] = 0.55
    figures = window.ramp_figures(TIMES, VDD, reference(), ref_ok, monitor(), vtap, FALL_FROM)
    assert figures["vth_rise_v"] == pytest.approx(2.8)
    assert figures["vth_fall_v"] == pytest.approx(2.75)
    assert figures["refok_rise_v"] == pytest.approx(2.9)
    assert figures["refok_fall_v"] == pytest.approx(2.5)
    assert figures["vref_exit_v"] == pytest.approx(1.98)
    assert figures["vtap_exit_v"] == pytest.approx(1.5)
    assert figures["plateau_mv"] == pytest.approx(600)
    assert figures["refok_invalid_us"] == 0


def test_ramp_figures_count_ref_ok_held_while_vref_drops():
    # REF_OK follows VDD down to the logic floor, VREF leaves 1% at 1.98 V, 3.6 V/ms
    ref_ok = numpy.where(TIMES < FALL_FROM, monitor(2.9, 2.5), VDD)
    figures = window.ramp_figures(TIMES, VDD, reference(), ref_ok, monitor(), reference(1.5), FALL_FROM)
    assert figures["refok_invalid_us"] == pytest.approx((1.98 - measure.LOGIC_FLOOR_V) / 3.6e-3, abs=2)
    assert figures["refok_fall_v"] == pytest.approx(measure.LOGIC_FLOOR_V)


def test_ramp_figures_refuse_a_plateau_still_moving():
    vref = reference() + 1e-3 * (TIMES > FALL_FROM - 100e-6)
    with pytest.raises(measure.MeasureError, match="still moves"):
        window.ramp_figures(TIMES, VDD, vref, monitor(2.9, 2.5), monitor(), reference(1.5), FALL_FROM)


def test_ramp_figures_refuse_ref_ok_low_on_the_plateau():
    with pytest.raises(measure.MeasureError, match="not high"):
        window.ramp_figures(TIMES, VDD, reference(), numpy.zeros_like(TIMES), monitor(), reference(1.5), FALL_FROM)


# Worst over the dies

LOW = {"vth_rise_v": 2.83, "vth_fall_v": 2.72, "vref_exit_v": 1.9, "vtap_exit_v": 1.5, "refok_rise_v": 3.2,
       "refok_invalid_us": 0.0}
HIGH = {"vth_rise_v": 2.96, "vth_fall_v": 2.85, "vref_exit_v": 2.0, "vtap_exit_v": 2.4, "refok_rise_v": 3.4,
        "refok_invalid_us": 12.5}


@pytest.mark.parametrize("dies", [{"low": LOW, "high": HIGH}, {"low": HIGH, "high": LOW}])
def test_worst_over_the_dies_in_both_orders(dies):
    worst = window.worst(dies)
    assert worst["vth_rise_max_v"] == 2.96
    assert worst["vth_fall_min_v"] == 2.72
    assert worst["vref_exit_max_v"] == 2.0
    assert worst["vtap_exit_max_v"] == 2.4
    assert worst["fall_margin_min_v"] == pytest.approx(0.45)
    assert worst["refok_rise_max_v"] == 3.4
    assert worst["refok_invalid_us"] == 12.5


def test_worst_of_no_die_fails():
    with pytest.raises(measure.MeasureError):
        window.worst({})


# Dies

def test_window_ends():
    low, high = window.window_ends()
    assert low == pytest.approx(0.5563, abs=1e-4)
    assert high == pytest.approx(0.6549, abs=1e-4)
    assert trim.window_margin_v(low) == pytest.approx(0, abs=1e-12)
    assert trim.window_margin_v(high) == pytest.approx(0, abs=1e-12)


def test_factors_of_a_known_power_law():
    nominal = 0.6
    probe = nominal * window.PROBE_FACTOR ** 0.9
    factors, power = window.factors_for(nominal, probe, [0.56, 0.65])
    assert power == pytest.approx(0.9)
    assert [nominal * factor ** 0.9 for factor in factors] == pytest.approx([0.56, 0.65])
    assert factors[0] < 1 < factors[1]


@pytest.mark.parametrize("nominal, probe, aims", [(0.6, 0.6, [0.56]), (0.6, 0.58, [0.56]), (float("nan"), 0.64, [0.56]),
                                                  (0.6, None, [0.56]), (0.6, 0.64, ["0.56"]), (0.6, 0.64, [0.0])])
def test_factors_refuse_garbled_readings(nominal, probe, aims):
    with pytest.raises(window.NetlistError):
        window.factors_for(nominal, probe, aims)


NETLIST = """* two cells
.subckt bandgap_core VDD VSS PG VA VB IOUT ISENSE IBIAS
X1 VA PG p1 VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=40u
X2 VDD PG p1 VDD sg13_hv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=40u
X3 p3 PG IOUT VDD sg13_hv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=40u
X4 IOUT PG p3 VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=40u
X5 VDD PG p3 VDD sg13_hv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=40u
X6 p3 PG VDD VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=40u
X7 ISENSE PG VDD VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=40u
Cw1 IOUT p3 2.6e-15
.ends bandgap_core
.subckt handover VDD VSS VPRE VTAP IOUT NBIAS CORE_OK VSEL REF_OK
XS1 sout IOUT stail stail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 IOUT NBIAS VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends handover
"""


def changed(before, after):
    return {old.split()[0]: new for old, new in zip(before.split("\n"), after.split("\n")) if old != new}


def test_scaling_touches_the_output_branch_alone():
    scaled = window.scaled_netlist(NETLIST, 1.05)
    lines = changed(NETLIST, scaled)
    assert sorted(lines) == ["X3", "X4", "X5", "X6"]
    assert all(" w=0.525u " in line for line in lines.values())
    assert len(scaled.split("\n")) == len(NETLIST.split("\n"))


def test_scaling_of_the_schematic_core():
    text = (ROOT / "cells" / "bandgap_core.spice").read_text()
    lines = changed(text, window.scaled_netlist(text, 0.95))
    assert sorted(lines) == ["XP3A", "XP3B"]
    assert all(" w=0.95u " in line for line in lines.values())


@pytest.mark.parametrize("edits", [
    [(".subckt bandgap_core", ".subckt bandgap_core_x")],
    [(".ends bandgap_core", "* no end")],
    [("X3 p3 PG IOUT VDD sg13_hv_pmos", "X3 p3 PG IOUT VSS sg13_hv_nmos"),
     ("X4 IOUT PG p3 VDD sg13_hv_pmos", "X4 IOUT VSS p3 VSS sg13_hv_nmos")],
    [("X5 VDD PG p3", "X5 p9 PG p3"), ("X6 p3 PG VDD", "X6 p3 PG p9")],
    [("X5 VDD PG p3", "X5 p9 PG p3")],
    [("X4 IOUT PG p3", "X4 IOUT VA p3")],
    [("X6 p3 PG VDD VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u",
      "X6 p3 PG VDD VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=wide")],
    [("X6 p3 PG VDD VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u",
      "X6 p3 PG VDD VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u w=0.5u")],
    [("X6 p3 PG VDD VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=40u",
      "X6 p3 PG VDD VDD sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u\n+ w=0.5u l=40u")],
])
def test_scaling_fails_without_a_clean_output_branch(edits):
    broken = NETLIST
    for old, new in edits:
        assert broken.count(old) == 1
        broken = broken.replace(old, new)
    with pytest.raises(window.NetlistError):
        window.scaled_netlist(broken, 1.05)


@pytest.mark.parametrize("factor", [0, -1.05, math.nan, math.inf, "1.05", None, True])
def test_scaling_refuses_a_garbled_factor(factor):
    with pytest.raises(window.NetlistError):
        window.scaled_netlist(NETLIST, factor)


def test_scaling_of_an_empty_netlist_fails():
    with pytest.raises(window.NetlistError):
        window.scaled_netlist("", 1.05)


def test_ramp_deck_drives_the_code_from_the_supply():
    deck = window.ramp_deck("header.spice", "netlist.spice", 29, 0.0)
    pins = {line.split()[0]: line.split()[1] for line in deck.splitlines() if line.startswith("RTRIM")}
    assert pins == {"RTRIM0": "VSUPPLY", "RTRIM1": "0", "RTRIM2": "VSUPPLY", "RTRIM3": "VSUPPLY", "RTRIM4": "VSUPPLY"}
    assert "PWL(0 0 0.0015 3.63 0.0025 3.63 0.0035 0)" in deck
    assert ".temp 0.0" in deck
