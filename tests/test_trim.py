import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from assra import replay as replay_module
from assra import trim
from assra.trim import Reading

CASES = Path(__file__).parent / "cases"


class Part:
    """A die whose VTAP at midscale is known; readings settle after a lag."""

    def __init__(self, midscale_v, drift=(), fail=()):
        self.midscale_v, self.drift, self.fail, self.asked = midscale_v, list(drift), set(fail), []

    def read(self, code, attempt):
        self.asked.append((code, attempt))
        if (code, attempt) in self.fail:
            return []
        final = self.midscale_v * trim.ladder_ratio(code)
        steps = self.drift or [0.0, 0.0]
        return [Reading(600e-6 + 100e-6 * k, final + step) for k, step in enumerate(steps)]


@pytest.mark.parametrize("midscale_v", [0.560, 0.5800, 0.595, 0.600, 0.6137, 0.640])
def test_trim_lands_within_half_a_step(midscale_v):
    result = trim.trim(Part(midscale_v))
    step = midscale_v / (trim.BASE_UNITS + trim.MIDSCALE)
    assert abs(result.trimmed_v - trim.TARGET_V) <= step / 2 + 1e-9
    assert result.midscale_v == midscale_v


def test_code_for_known_values():
    assert trim.code_for(0.600) == 16
    # 600 mV from 595 mV at midscale: ideal code 16 + 191 * (600/595 - 1) = 17.6
    assert trim.code_for(0.595) == 18
    assert trim.code_for(0.605) == 14


def test_code_past_the_ladder_is_clamped_and_the_verified_reading_judges():
    assert trim.code_for(0.50) == 31
    assert trim.code_for(0.70) == 0
    assert trim.trim(Part(0.50)).error_mv > 30
    assert trim.trim(Part(0.70)).error_mv > 30


@pytest.mark.parametrize("midscale_v, code", [(0.5545, 31), (0.6565, 0)])
def test_dies_just_outside_the_window_still_trim(midscale_v, code):
    result = trim.trim(Part(midscale_v))
    assert result.code == code
    assert result.error_mv < 3


def test_window_margin_of_known_readings():
    assert trim.window_margin_v(0.600) == pytest.approx(0.600 - 0.600 * 191 / 206)
    assert trim.window_margin_v(0.650) == pytest.approx(0.600 * 191 / 175 - 0.650)
    assert trim.window_margin_v(0.550) < 0


@pytest.mark.parametrize("first, second", [(0.598, 0.602), (0.602, 0.598)])
def test_unequal_readings_in_both_orders_are_not_settled(first, second):
    with pytest.raises(trim.TrimError):
        trim.settled_value([Reading(600e-6, first), Reading(700e-6, second)])


@pytest.mark.parametrize("early, late", [(0.600000, 0.600040), (0.600040, 0.600000)])
def test_readings_within_50_uv_are_settled_in_both_orders(early, late):
    assert trim.settled_value([Reading(600e-6, early), Reading(700e-6, late)]) == late


def test_readings_150_uv_apart_settle_under_the_new_tolerance_only():
    readings = [Reading(600e-6, 0.600000), Reading(20.6e-3, 0.600150)]
    assert trim.settled_value(readings) == 0.600150
    with pytest.raises(trim.TrimError):
        trim.settled_value(readings, tolerance_v=50e-6)


def test_readings_closer_than_100_us_are_not_enough():
    with pytest.raises(trim.TrimError):
        trim.settled_value([Reading(600e-6, 0.6), Reading(650e-6, 0.6)])


def test_unsettled_sequence_fails():
    drifting = Part(0.595, drift=[-2e-3, -1e-3, -0.5e-3, -0.25e-3])
    with pytest.raises(trim.TrimError):
        trim.trim(drifting)
    assert len(drifting.asked) == 3


def test_settling_sequence_is_taken_once_it_settles():
    settling = Part(0.595, drift=[-2e-3, -1e-3, -20e-6, 0.0])
    result = trim.trim(settling)
    assert result.midscale_v == pytest.approx(0.595)


@pytest.mark.parametrize("readings", [[], None, [Reading(600e-6, float("nan")), Reading(700e-6, 0.6)],
                                      [(600e-6, 0.6), (700e-6, 0.6)], [Reading(700e-6, 0.6), Reading(600e-6, 0.6)],
                                      [Reading(600e-6, "0.6"), Reading(700e-6, 0.6)]])
def test_missing_or_garbled_readings_fail(readings):
    with pytest.raises(trim.TrimError):
        trim.settled_value(readings)


def test_a_missing_reading_is_retried_then_fails():
    part = Part(0.595, fail={(16, 0), (16, 1), (16, 2)})
    with pytest.raises(trim.TrimError):
        trim.trim(part)
    assert part.asked == [(16, 0), (16, 1), (16, 2)]


def test_a_missing_reading_recovers_on_retry():
    part = Part(0.595, fail={(16, 0)})
    assert trim.trim(part).code == 18


class Die:
    """A die on a ladder of its own ratio Rb/Ru, or a dead ladder that reads midscale at every code."""

    def __init__(self, midscale_v, units=175.0, kind=float, dead=False):
        self.midscale_v, self.units, self.kind, self.dead, self.asked = midscale_v, units, kind, dead, []

    def volts(self, code):
        if self.dead:
            return self.midscale_v
        return self.midscale_v * (self.units + code) / (self.units + 16)

    def read(self, code, attempt):
        self.asked.append((code, attempt))
        return [Reading(self.kind(600e-6 + 100e-6 * k), self.kind(self.volts(code))) for k in range(2)]


# Ladder ratio off by 10%, worked by hand. The procedure assumes 175, so the code it computes is
# round(191 x 600 / V16 - 175), and it steps while the verified reading misses 600 mV by more
# than V16 / 382.
#  157.5, 560 mV: computes 30 (605.187 mV), steps to 29 (601.960) and 28 (598.732), ends on 28.
#  192.5, 560.5 mV: computes 29 (595.447), steps to 30 (598.135) and 31 (600.824), ends on 31.
#  192.5, 649 mV: computes 2 (605.422), steps to 1 (602.309) and 0 (599.197), ends on 0.
#  157.5, 591.4 mV: computes 19 (601.626), steps to 18 (598.217), which is worse, and keeps 19.
#  157.5, 627.2 mV: computes 8 (598.280), steps to 9 (601.895), which is worse, and keeps 8.
#  157.5, 598.2 mV: computes 17 (601.648), steps to 16, whose midscale reading (598.200) is worse,
#  and keeps 17 without reading code 16 again.
@pytest.mark.parametrize("units, midscale_v, codes, kept, vref_mv", [
    (157.5, 0.5600, [30, 29, 28], 28, 598.732),
    (192.5, 0.5605, [29, 30, 31], 31, 600.824),
    (192.5, 0.6490, [2, 1, 0], 0, 599.197),
    (157.5, 0.5914, [19, 18], 19, 601.626),
    (157.5, 0.6272, [8, 9], 8, 598.280),
    (157.5, 0.5982, [17, 16], 17, 601.648),
])
def test_ladder_ratio_off_by_ten_percent_is_corrected(units, midscale_v, codes, kept, vref_mv):
    die = Die(midscale_v, units)
    result = trim.trim(die)
    assert trim.code_for(midscale_v) == codes[0]
    assert result.code == kept
    assert result.corrections == len(codes) - 1
    assert result.trimmed_v == pytest.approx(die.volts(kept), abs=1e-12)
    assert result.trimmed_v * 1e3 == pytest.approx(vref_mv, abs=1e-3)
    assert result.bin == "PASS"
    assert die.asked == [(16, 0)] + [(code, 0) for code in codes if code != 16]


def test_without_the_correction_the_off_ratio_die_would_fail():
    die = Die(0.560, 157.5)
    assert abs(die.volts(trim.code_for(0.560)) - trim.TARGET_V) > trim.LIMIT_V
    assert trim.trim(die).passed


def test_step_is_midscale_over_191():
    assert trim.step_v(0.600) == pytest.approx(0.600 / 191)
    assert trim.step_v(0.573) == pytest.approx(3.0e-3)


# Code 31 brings V16 x 206/191 and code 0 brings V16 x 175/191, so the window edges of 597 and
# 603 mV are reached from 553.53 and 658.13 mV at midscale.
@pytest.mark.parametrize("midscale_v, code, vref_mv, verdict", [
    (0.5534, 31, 596.861, "FAIL"),
    (0.5536, 31, 597.076, "PASS"),
    (0.6582, 0, 603.063, "FAIL"),
    (0.6580, 0, 602.880, "PASS"),
])
def test_dies_at_the_window_edges_bin_on_the_clamped_code(midscale_v, code, vref_mv, verdict):
    die = Die(midscale_v)
    result = trim.trim(die)
    assert result.code == code
    assert result.corrections == 0
    assert result.trimmed_v * 1e3 == pytest.approx(vref_mv, abs=1e-3)
    assert result.bin == verdict
    assert result.passed == (verdict == "PASS")
    assert die.asked == [(16, 0), (code, 0)]


@pytest.mark.parametrize("volts, verdict", [(0.600, True), (0.597, True), (0.603, True), (0.59699, False),
                                            (0.60301, False), (0.5985, True), (0.6045, False), (0.594, False)])
def test_bin_limits(volts, verdict):
    assert trim.passes(volts) == verdict
    assert trim.TrimResult(16, 0.6, volts).bin == ("PASS" if verdict else "FAIL")


def test_corrections_stop_after_two():
    die = Die(0.590, dead=True)
    result = trim.trim(die)
    assert result.corrections == 2
    assert die.asked == [(16, 0), (19, 0), (20, 0), (21, 0)]
    assert result.code == 19
    assert result.bin == "FAIL"


@pytest.mark.parametrize("kind", [numpy.float32, numpy.float64, float])
def test_numpy_readings_trim_like_floats(kind):
    result = trim.trim(Die(0.595, kind=kind))
    assert result.code == 18
    assert result.trimmed_v == pytest.approx(0.595 * 193 / 191, abs=1e-6)
    assert type(result.trimmed_v) is float
    assert result.bin == "PASS"


def test_numpy_integer_readings_are_accepted():
    readings = [Reading(numpy.int64(1), numpy.int32(1)), Reading(numpy.int64(2), numpy.int32(1))]
    assert trim.settled_value(readings) == 1.0


@pytest.mark.parametrize("value", [True, numpy.bool_(True), "0.6", None, float("nan"), float("inf"),
                                   numpy.float32("nan"), 0.6 + 0j, b"0.6"])
def test_readings_that_are_not_real_numbers_fail(value):
    with pytest.raises(trim.TrimError):
        trim.settled_value([Reading(600e-6, value), Reading(700e-6, 0.6)])
    with pytest.raises(trim.TrimError):
        trim.settled_value([Reading(600e-6, 0.6), Reading(value, 0.6)])

    class Bad(Die):
        def read(self, code, attempt):
            return [Reading(600e-6, value), Reading(700e-6, value)]

    with pytest.raises(trim.TrimError):
        trim.trim(Bad(0.6))


@pytest.mark.parametrize("returned", [None, 0.6, "0.6", [0.6, 0.6]])
def test_a_reader_returning_no_sequence_of_readings_fails(returned):
    class Odd:
        def read(self, code, attempt):
            return returned

    with pytest.raises(trim.TrimError):
        trim.trim(Odd())


def test_every_reading_is_returned():
    part = Part(0.560, fail={(16, 0)})
    result = trim.trim(part)
    assert [(record.code, record.attempt) for record in result.records] == part.asked == [(16, 0), (16, 1), (30, 0)]
    assert result.records[0].readings == ()
    assert [reading.volts for reading in result.records[1].readings] == [0.560, 0.560]
    assert result.records[2].readings[-1].volts == pytest.approx(0.560 * 205 / 191)


def test_readings_come_back_with_a_failure():
    part = Part(0.595, fail={(18, 0), (18, 1), (18, 2)})
    with pytest.raises(trim.TrimError) as failure:
        trim.trim(part)
    assert [(record.code, record.attempt) for record in failure.value.records] == part.asked
    assert "code 18" in str(failure.value)


# Replayed logs

def replay(path, capsys):
    status = replay_module.main([str(path)])
    captured = capsys.readouterr()
    values = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, values, captured


@pytest.mark.parametrize("name, code, vref_mv, corrections, verdict", [
    ("trim_log_pass.csv", 28, "598.7320", 2, "PASS"),
    ("trim_log_fail.csv", 31, "596.8610", 0, "FAIL"),
])
def test_replayed_log(name, code, vref_mv, corrections, verdict, capsys):
    status, values, captured = replay(CASES / name, capsys)
    assert status == 0
    assert values["code"] == str(code)
    assert values["vref_mv"] == vref_mv
    assert values["corrections"] == str(corrections)
    assert values["bin"] == verdict
    assert captured.err == ""


def test_replayed_log_splits_reads_where_time_restarts():
    reads = replay_module.parse((CASES / "trim_log_pass.csv").read_text().splitlines())
    assert [len(read) for read in reads[16]] == [3, 3]
    assert sorted(reads) == [16, 28, 29, 30]
    result = trim.trim(replay_module.LogReader(reads))
    assert [(record.code, record.attempt) for record in result.records] == [(16, 0), (16, 1), (30, 0), (29, 0), (28, 0)]


def test_replay_runs_as_a_module():
    done = subprocess.run([sys.executable, "-m", "assra.replay", str(CASES / "trim_log_pass.csv")],
                          capture_output=True, text=True, cwd=CASES.parent.parent)
    assert done.returncode == 0
    assert "bin = PASS" in done.stdout.splitlines()


HEADER = "code,time_s,volts\n"
SETTLED_16 = "16,0.0006,0.5534\n16,0.0007,0.5534\n"


@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    ("16,0.0006,0.5534\n16,0.0007,0.5534\n31,0.0006,0.5969\n31,0.0007,0.5969\n", "header"),
    ("code,volts,time_s\n" + SETTLED_16, "header"),
    (HEADER, "no reading"),
    (HEADER + SETTLED_16 + "31,0.0006,abc\n", "garbled"),
    (HEADER + SETTLED_16 + "31,0.0006\n", "garbled"),
    (HEADER + SETTLED_16 + "31,0.0006,nan\n", "garbled"),
    (HEADER + SETTLED_16 + "32,0.0006,0.5969\n", "garbled"),
    (HEADER + SETTLED_16, "code 31"),
    (HEADER + "16,0.0006,0.55\n16,0.0007,0.56\n16,0.0006,0.55\n16,0.0007,0.56\n", "did not settle"),
])
def test_replay_fails_on_a_bad_log(text, problem, tmp_path, capsys):
    log = tmp_path / "log.csv"
    log.write_text(text)
    status, values, captured = replay(log, capsys)
    assert status != 0
    assert "bin" not in values
    assert problem in captured.err


def test_replay_fails_on_a_missing_log(tmp_path, capsys):
    status, values, captured = replay(tmp_path / "absent.csv", capsys)
    assert status != 0
    assert "absent.csv" in captured.err
