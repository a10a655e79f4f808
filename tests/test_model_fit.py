import json

import numpy
import pytest

from assra import measure, model, trim_yield


def sweep(values, probes):
    """A wrdata table: the sweep variable before every probe."""
    return numpy.column_stack([column for probe in probes for column in (values, probe)])


def test_supply_slope_of_a_known_line():
    supplies_low = numpy.array([3.3, 3.19, 3.08, 2.97])
    supplies_high = numpy.array([3.3, 3.41, 3.52, 3.63])
    table = {"low": sweep(supplies_low, [0.6 - 2e-3 * (supplies_low - 3.3)]),
             "high": sweep(supplies_high, [0.6 - 2e-3 * (supplies_high - 3.3)])}
    assert model._supply_slope(table, 0, 3.3) == pytest.approx(-2e-3, rel=1e-6)


def test_supply_slope_needs_three_supplies():
    table = {"high": sweep(numpy.array([3.63, 3.63]), [numpy.array([0.6, 0.6])])}
    with pytest.raises(measure.MeasureError):
        model._supply_slope(table, 0, 3.63)


@pytest.mark.parametrize("first, second", [("cold", "warm"), ("warm", "cold")])
def test_temperature_curve_is_sorted_whatever_the_order(first, second):
    cold = numpy.array([25.0, 20, 15, 10, 5, 0])
    warm = numpy.array([25.0, 30, 35, 40, 45, 50, 55, 60, 65, 70])
    table = {"cold": sweep(cold, [0.6 + 1e-5 * cold]), "warm": sweep(warm, [0.6 + 1e-5 * warm])}
    temps, volts = model._temperature_curve({first: table[first], second: table[second]}, 0)
    assert temps[0] == 0 and temps[-1] == 70
    assert numpy.all(numpy.diff(volts) >= 0)
    assert volts[-1] - volts[0] == pytest.approx(70e-5)


def test_temperature_curve_must_reach_both_ends():
    cold = numpy.array([25.0, 20, 15, 10])
    warm = numpy.array([25.0, 45, 70])
    table = {"cold": sweep(cold, [0.6 + 0 * cold]), "warm": sweep(warm, [0.6 + 0 * warm])}
    with pytest.raises(measure.MeasureError):
        model._temperature_curve(table, 0)


def test_model_card_leaves_out_the_bench_figures():
    card = model.model_card({"tap_mid": 0.6031, "base_units": 175.2, "_iout": 8.7e-8})
    assert card.startswith(".model assra_fit assra ")
    assert "tap_mid=0.6031" in card and "base_units=175.2" in card
    assert "_iout" not in card


def sample(tap_mid, base_units):
    values = {name: 1.0 for block in trim_yield.BLOCKS.values() for name in block}
    values.update({name: 1.0 for name in trim_yield.FIXED})
    values.update(tap_mid=tap_mid, base_units=base_units, _idd=5e-7, _ibuffer=3e-7)
    return values


def write_samples(folder, samples):
    folders = []
    for number, values in enumerate(samples):
        path = folder / f"sample_{number}"
        path.mkdir()
        (path / "parameters.json").write_text(json.dumps(values))
        folders.append(path)
    return folders


def test_draws_follow_the_samples_mean_and_spread(tmp_path):
    generator = numpy.random.default_rng(7)
    samples = [sample(0.605 + 0.008 * generator.standard_normal(), 172 + generator.standard_normal()) for _ in range(30)]
    loaded = trim_yield.load_samples(write_samples(tmp_path, samples))
    draws = trim_yield.draw(loaded, 4000, seed=1)
    taps = numpy.array([d["tap_mid"] for d in draws])
    expected = numpy.array([s["tap_mid"] for s in samples])
    assert taps.mean() == pytest.approx(expected.mean(), abs=1e-3)
    assert taps.std() == pytest.approx(expected.std(ddof=1), rel=0.1)
    assert draws[0]["supply_current"] == pytest.approx(draws[0]["_idd"] + draws[0]["_ibuffer"])
    again = trim_yield.draw(loaded, 4000, seed=1)
    assert again[17]["base_units"] == draws[17]["base_units"]


def test_too_few_or_garbled_samples_fail(tmp_path):
    (tmp_path / "few").mkdir()
    with pytest.raises(measure.MeasureError):
        trim_yield.load_samples(write_samples(tmp_path / "few", [sample(0.6, 175)] * 5))
    garbled = write_samples(tmp_path, [sample(0.6, 175)] * 12)
    (garbled[3] / "parameters.json").write_text("{not json")
    with pytest.raises(measure.MeasureError):
        trim_yield.load_samples(garbled)
    missing = [sample(0.6, 175)] * 12
    missing[4] = {key: value for key, value in sample(0.6, 175).items() if key != "base_units"}
    (tmp_path / "m").mkdir()
    with pytest.raises(measure.MeasureError):
        trim_yield.load_samples(write_samples(tmp_path / "m", missing))
    with pytest.raises(measure.MeasureError):
        trim_yield.load_samples([tmp_path / "nowhere"] * 12)
