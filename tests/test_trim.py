import pytest

from assra import trim
from assra.trim import Reading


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
