from pathlib import Path

import numpy
import pytest

from assra import measure, noise, trim, trim_noise

CASES = Path(__file__).parent / "cases"
OLD_TOLERANCE_V = 50e-6


@pytest.fixture(scope="module")
def density():
    return noise.load_density(CASES / "noise_density_tt.txt")


def settled_die(volts=0.600):
    return noise.TableReader(lambda code: volts)


def test_density_file_names_its_generator(density):
    first = (CASES / "noise_density_tt.txt").read_text().splitlines()[0]
    assert first.startswith("# Written by assra/noise.py (make noise-density) from the noise bench at tt")
    assert density.freqs[0] == pytest.approx(0.01)
    assert density.freqs[-1] == pytest.approx(1e6)
    assert len(density.freqs) <= 10 * 8 + 1


def test_white_density_integrals_match_the_closed_form():
    # S0 / (2 T) for one reading and S0 / T for the difference of two back to back
    white = noise.Density([1e-3, 1e7], [1e-6, 1e-6])
    assert noise.reading_rms(white, 1e-3) == pytest.approx(1e-6 * 500 ** 0.5, rel=2e-3)
    assert noise.difference_rms(white, 1e-3, 1e-3) == pytest.approx(1e-6 * 1000 ** 0.5, rel=2e-3)


def test_tolerance_is_four_times_the_noise_of_two_readings(density):
    # A new density (a filter on VTAP, say) moves this ratio, and TOLERANCE_V must then be set again
    ratio = trim.TOLERANCE_V / noise.difference_rms(density, trim.APERTURE_S, trim.APERTURE_S)
    assert 4.0 <= ratio <= 4.3


# Synthesized noise: single readings within 5% of the density's figure and differences within 3%,
# over 30 records. Eight blocks of 30 seeds spread by +-2.5% and +-1% (seeds 0 to 239).
def test_synthesized_readings_have_the_density_rms(density):
    aperture_s = trim.APERTURE_S
    singles, differences = [], []
    for seed in range(30):
        record = noise.NoiseRecord(density, aperture_s, numpy.random.default_rng(seed))
        for start_s in numpy.arange(0, record.duration_s - 2 * aperture_s, 10 * aperture_s):
            first, second = record.reading(start_s), record.reading(start_s + aperture_s)
            singles.append(first)
            differences.append(first - second)
    single_rms = numpy.sqrt(numpy.mean(numpy.square(singles)))
    difference_rms = numpy.sqrt(numpy.mean(numpy.square(differences)))
    assert single_rms == pytest.approx(noise.reading_rms(density, aperture_s), rel=0.05)
    assert difference_rms == pytest.approx(noise.difference_rms(density, aperture_s, aperture_s), rel=0.03)


def test_noisy_reader_is_seeded(density):
    def readings(seed):
        reader = noise.NoisyReader(settled_die(), density, trim.APERTURE_S, seed)
        return [reading.volts for code in (16, 14, 14) for reading in reader.read(code, 0)]

    assert readings([1, 0, 7]) == readings([1, 0, 7])
    assert readings([1, 0, 7]) != readings([1, 0, 8])


def test_noisy_readings_are_back_to_back_apertures(density):
    reader = noise.NoisyReader(settled_die(), density, trim.APERTURE_S, 3)
    first, second = reader.read(16, 0), reader.read(16, 1)
    assert [reading.time_s for reading in first] == pytest.approx([600e-6, 20.6e-3])
    assert second[0].time_s == pytest.approx(41.2e-3)
    assert all(abs(reading.volts - 0.600) < 1e-3 for reading in first + second)


def settled_fraction(density, aperture_s, tolerance_v, reads=2000, seed=5):
    reader = noise.NoisyReader(settled_die(), density, aperture_s, seed)
    settled = 0
    for attempt in range(reads):
        try:
            trim.settled_value(reader.read(16, attempt), tolerance_v)
            settled += 1
        except trim.TrimError:
            pass
    return settled / reads


# Expected from the density: 1 read in about 20 000 fails under the new rule, 61% of 1 ms reads and
# 20% of 20 ms reads under the old one.
def test_new_rule_settles_a_settled_noisy_die(density):
    assert settled_fraction(density, trim.APERTURE_S, trim.TOLERANCE_V) >= 0.995


@pytest.mark.parametrize("aperture_s, most", [(1e-3, 0.50), (20e-3, 0.88)])
def test_old_rule_rejects_many_reads(density, aperture_s, most):
    assert settled_fraction(density, aperture_s, OLD_TOLERANCE_V) <= most


def test_whole_trims_of_a_settled_die(density):
    table = lambda code: 0.605 * trim.ladder_ratio(code)
    new = [trim_noise.trim_once(table, density, ("new", trim.APERTURE_S, trim.TOLERANCE_V), [9, seed])
           for seed in range(20)]
    old = [trim_noise.trim_once(table, density, ("old_1ms", 1e-3, OLD_TOLERANCE_V), [9, seed])
           for seed in range(20)]
    assert sum(outcome["bin"] == "PASS" for outcome in new) >= 19
    assert sum(outcome["bin"] == "UNSETTLED" for outcome in old) >= 3


@pytest.mark.parametrize("text", ["", "# header only\n", "0.01 1e-6\n", "0.01 1e-6\n0.1\n", "0.01 1e-6\n0.01 1e-6\n",
                                  "0.01 1e-6\n0.1 -1e-6\n", "0.01 1e-6\n0.1 nan\n", "0.01 1e-6\n0.1 abc\n"])
def test_bad_density_files_fail(text, tmp_path):
    path = tmp_path / "density.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        noise.load_density(path)


def test_missing_density_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.load_density(tmp_path / "absent.txt")


def test_a_reading_past_the_record_fails(density):
    record = noise.NoiseRecord(density, trim.APERTURE_S, numpy.random.default_rng(0))
    with pytest.raises(measure.MeasureError):
        record.reading(record.duration_s)
