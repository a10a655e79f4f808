import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from assra import measure
from test_measure import table

ROOT = Path(__file__).resolve().parent.parent
STEPS = [("drop", 20e-6, 70e-6), ("rise", 70e-6, 120e-6)]


def figures_of(data, steps=STEPS):
    return measure.supply_steps(data["time_s"], data["vdd_v"], data["vref_v"], data["ref_ok_v"], data["gtap_v"], steps)


def test_supply_steps_of_a_known_run():
    figures, refok_us, away_us = figures_of(table("supply_steps.csv"))
    drop_refok, drop_away, drop_dev = figures["drop"]
    rise_refok, rise_away, rise_dev = figures["rise"]
    # against the drop's first VREF instead of its settled one, 50 us would add 10 us
    assert drop_refok == pytest.approx(20.0)
    assert rise_refok == pytest.approx(15.0)
    assert drop_away == pytest.approx(10.0)
    assert rise_away == pytest.approx(30.0)
    assert drop_dev == pytest.approx(0.017 / 0.597 * 100)
    assert rise_dev == pytest.approx(0.016 / 0.604 * 100)
    assert refok_us == pytest.approx(35.0)
    assert away_us == pytest.approx(40.0)


def test_supply_steps_keep_their_names_in_either_order():
    data = table("supply_steps.csv")
    figures, _, _ = figures_of(data, [("first", 20e-6, 70e-6), ("second", 70e-6, 120e-6)])
    assert figures["first"][0] == pytest.approx(20.0)
    assert figures["second"][0] == pytest.approx(15.0)


@pytest.mark.parametrize("column, index", [("ref_ok_v", 2), ("gtap_v", 2)])
def test_supply_steps_not_running_at_the_first_edge_fail_in_full(column, index):
    data = table("supply_steps.csv")
    data[column][index] = 0
    figures, refok_us, away_us = figures_of(data)
    assert refok_us == pytest.approx(100.0)
    assert away_us == pytest.approx(100.0)
    assert figures["drop"][0] == pytest.approx(20.0)


def test_supply_steps_judge_running_at_the_last_sample_before_the_edge():
    data = table("supply_steps.csv")
    data["ref_ok_v"][1] = 0
    _, refok_us, _ = figures_of(data, [("drop", 25e-6, 70e-6), ("rise", 70e-6, 120e-6)])
    assert refok_us < 100.0
    data["ref_ok_v"][2] = 0
    _, refok_us, _ = figures_of(data, [("drop", 25e-6, 70e-6), ("rise", 70e-6, 120e-6)])
    assert refok_us == pytest.approx(95.0)


def test_vsel_away_counts_the_gate_against_the_instantaneous_supply():
    times = numpy.array([0, 10e-6, 20e-6, 30e-6])
    gtap = numpy.array([3.3, 1.7, 1.7, 3.3])
    assert measure.vsel_away_us(times, numpy.full(4, 3.3), gtap) == 0
    assert measure.vsel_away_us(times, numpy.full(4, 3.6), gtap) == pytest.approx(20.0)
    assert measure.vsel_away_us(times, numpy.full(4, 3.6), gtap[::-1]) == pytest.approx(20.0)


def test_refok_recovery_of_the_known_run():
    data = table("supply_steps.csv")
    args = data["time_s"], data["vdd_v"], data["ref_ok_v"]
    # REF_OK is low only at 80 us, counted half to each neighbouring interval
    assert measure.refok_recovery(*args, 70e-6, 120e-6) == (pytest.approx(10.0), True)
    assert measure.refok_recovery(*args, 20e-6, 70e-6) == (pytest.approx(0.0), True)
    assert measure.refok_recovery(*args, 70e-6, 80e-6) == (pytest.approx(5.0), False)


@pytest.mark.parametrize("start, end", [(80e-6, 70e-6), (-1e-6, 70e-6), (70e-6, 130e-6), (71e-6, 72e-6),
                                        ("70u", 120e-6), (None, 120e-6), (float("nan"), 120e-6)])
def test_refok_recovery_refuses_a_bad_window(start, end):
    data = table("supply_steps.csv")
    with pytest.raises(measure.MeasureError):
        measure.refok_recovery(data["time_s"], data["vdd_v"], data["ref_ok_v"], start, end)


@pytest.mark.parametrize("vref, expected", [([0.61, 0.57], 5.0), ([0.57, 0.61], 5.0),
                                            ([0.63, 0.59], 5.0), ([0.59, 0.63], 5.0)])
def test_deviation_takes_the_larger_side_in_either_order(vref, expected):
    assert measure.deviation_pct(vref, 0.6) == pytest.approx(expected)


@pytest.mark.parametrize("settled", [0, -0.6, float("nan"), "0.6", None])
def test_deviation_refuses_a_bad_settled_value(settled):
    with pytest.raises(measure.MeasureError):
        measure.deviation_pct([0.6, 0.6], settled)


@pytest.mark.parametrize("steps", [[], [("drop", 20e-6, 70e-6), ("drop", 70e-6, 120e-6)],
                                   [("drop", 20e-6, 80e-6), ("rise", 70e-6, 120e-6)],
                                   [("drop", 70e-6, 20e-6)], [("drop", 20e-6, 130e-6)],
                                   [("drop", -10e-6, 70e-6)], [("drop", 21e-6, 29e-6)],
                                   [("drop", float("nan"), 70e-6)], [("drop", 20e-6)],
                                   [("drop", "soon", 70e-6)], None])
def test_supply_steps_refuse_garbled_steps(steps):
    with pytest.raises(measure.MeasureError):
        figures_of(table("supply_steps.csv"), steps)


@pytest.mark.parametrize("garble", ["short", "nan", "text", "reversed"])
def test_supply_steps_refuse_garbled_waveforms(garble):
    data = table("supply_steps.csv")
    vref = list(data["vref_v"])
    if garble == "short":
        vref = vref[:-1]
    elif garble == "nan":
        vref[5] = float("nan")
    elif garble == "text":
        vref[5] = "x"
    else:
        data["time_s"] = data["time_s"][::-1]
    data["vref_v"] = vref
    with pytest.raises(measure.MeasureError):
        figures_of(data)


# The post script on waveforms generated here: the schedule of benches/steps.sp with a VREF that
# never moves and REF_OK and the VTAP gate at VDD throughout
def ideal_run(folder, vdd, rail_error=0.0):
    near = vdd + 0.15 if vdd < 3.29 else vdd - 0.15
    top = 300e-6 if abs(vdd - 3.63) > 1e-3 else 2e-6
    edges = numpy.cumsum([1e-3, top, 300e-6, 300e-6, top, 300e-6, 300e-6])
    levels = [vdd, 3.63, 2.97, 3.63, vdd, near, vdd]
    times = numpy.unique(numpy.concatenate([numpy.linspace(0, edges[-1], 2801), edges, edges[:-1] + 1e-6]))
    rail = numpy.interp(times, [0, 1e-6, *numpy.ravel([[edge, edge + 1e-6] for edge in edges[:-1]]), edges[-1]],
                        [0, vdd, *numpy.ravel([[before, after] for before, after in zip(levels, levels[1:])]), vdd])
    rail = rail + rail_error
    vref = numpy.full(times.size, 0.6)
    current = numpy.full(times.size, -1e-6)
    signals = [rail, vref, rail, vref, vref, rail, current]
    columns = numpy.column_stack([column for signal in signals for column in (times, signal)])
    numpy.savetxt(folder / "steps.txt", columns)


def post(folder, vdd):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "benches/steps_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("vdd, names", [(3.3, ["to_max", "drop", "rise", "back", "down150", "up150"]),
                                        (2.97, ["to_max", "drop", "rise", "back", "up150", "down150"]),
                                        (3.63, ["drop", "rise", "down150", "up150"])])
def test_post_script_names_the_steps_of_each_corner(tmp_path, vdd, names):
    ideal_run(tmp_path, vdd)
    result = post(tmp_path, vdd)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert [key[len("dev_"):-len("_pct")] for key in lines if key.startswith("dev_")] == names
    assert float(lines["refok_invalid_us"]) == 0
    assert float(lines["vsel_away_us"]) == 0
    assert float(lines["refok_lost_steps"]) == 0


def test_post_script_fails_on_a_rail_off_its_schedule(tmp_path):
    ideal_run(tmp_path, 3.3, rail_error=0.02)
    assert post(tmp_path, 3.3).returncode != 0


def test_post_script_fails_without_its_waveforms(tmp_path):
    assert post(tmp_path, 3.3).returncode != 0
    (tmp_path / "steps.txt").write_text("0 3.3 0 0.6\n1e-6 3.3 1e-6 0.6\n")
    assert post(tmp_path, 3.3).returncode != 0
