"""Figures that the benches compute from simulated waveforms and sweeps."""

import math

import numpy


class MeasureError(RuntimeError):
    """The input can't give the figure: missing, garbled or of the wrong shape."""


def _vectors(*columns):
    arrays = []
    for column in columns:
        try:
            array = numpy.asarray(column, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"garbled input: {error}") from None
        if array.ndim != 1 or array.size < 2 or not numpy.all(numpy.isfinite(array)):
            raise MeasureError("each input needs two or more finite values")
        arrays.append(array)
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("inputs differ in length")
    return arrays


def _waveforms(times, *columns):
    """_vectors of a time column and its signals, with the times checked to increase."""
    arrays = _vectors(times, *columns)
    if numpy.any(numpy.diff(arrays[0]) <= 0):
        raise MeasureError("times must increase")
    return arrays


def _time_in_us(times, flag):
    """Time where flag holds, counting each sample interval in full when both ends hold and by
    half when one does."""
    flag = flag.astype(float)
    return float(numpy.sum(numpy.diff(times) * (flag[1:] + flag[:-1]) / 2) * 1e6)


def box_tc_ppm(temps, volts):
    """Box-method coefficient: (Vmax - Vmin) / (Vmean * (Tmax - Tmin)), in ppm/C."""
    temps, volts = _vectors(temps, volts)
    span = temps.max() - temps.min()
    if span <= 0 or volts.mean() <= 0:
        raise MeasureError("need a temperature span and a positive voltage")
    return (volts.max() - volts.min()) / (volts.mean() * span) * 1e6


def startup(times, vref, ref_ok, vdd, t0, band=0.01):
    """ready_us and overshoot_pct of one power-up.

    ready_us is max(0, t_ready - t0), where t_ready is the last moment REF_OK was low or VREF was
    outside band of its final value; the whole run length where the run ends in that state, or where
    REF_OK rose before its final rise. overshoot_pct is the peak of VREF above its final value after
    REF_OK's final rise, in percent of the final value.
    """
    times, vref, ref_ok = _waveforms(times, vref, ref_ok)
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(t0)):
        raise MeasureError("vdd and t0 must be numbers")
    run_us = (times[-1] - times[0]) * 1e6
    final = vref[-1]
    high = ref_ok > vdd / 2
    good = high & (numpy.abs(vref - final) <= band * abs(final))
    rises = numpy.count_nonzero(high[1:] & ~high[:-1]) + int(high[0])
    if not good[-1] or rises != 1:
        return run_us, 0.0 if not high.any() else _overshoot(vref, high, final)
    bad = numpy.nonzero(~good)[0]
    t_ready = times[bad[-1]] if bad.size else times[0]
    return max(0.0, (t_ready - t0) * 1e6), _overshoot(vref, high, final)


def hold_levels(times, vref, ref_ok, vdd, t0):
    """Highest VREF from t0 until REF_OK's final rise, and from the start of the run until then, in V.

    REF_OK counts as high above vdd/2, and the window ends at the first high sample of its final
    rise, or at the end of the run where REF_OK ends low. VREF at t0 is interpolated, and it is the
    whole window where REF_OK last rose before t0.
    """
    times, vref, ref_ok = _waveforms(times, vref, ref_ok)
    numbers = all(isinstance(value, (int, float, numpy.floating)) for value in (vdd, t0))
    if not (numbers and math.isfinite(vdd) and vdd > 0 and math.isfinite(t0)):
        raise MeasureError("vdd and t0 must be numbers")
    if not times[0] <= t0 <= times[-1]:
        raise MeasureError("t0 lies outside the run")
    high = ref_ok > vdd / 2
    low = numpy.nonzero(~high)[0]
    if not high[-1]:
        end = times[-1]
    else:
        end = times[low[-1] + 1] if low.size else times[0]
    before = times <= end
    window = before & (times >= t0)
    hold = max(float(numpy.interp(t0, times, vref)), float(vref[window].max(initial=-numpy.inf)))
    return hold, float(vref[before].max())


def _overshoot(vref, high, final):
    last_rise = numpy.nonzero(~high)[0]
    start = last_rise[-1] + 1 if last_rise.size else 0
    peak = vref[start:].max() if start < vref.size else final
    return max(0.0, (peak - final) / abs(final) * 100)


# Below this a CMOS output of VDD drives no hv gate, so it counts as low however small VDD is.
LOGIC_FLOOR_V = 0.3


def _high(signal, vdd):
    return (signal > vdd / 2) & (signal > LOGIC_FLOOR_V)


def kicks(times, kicken, vdd):
    """Number of rises of the kick's enable, each a separate start attempt of the core."""
    times, kicken, vdd = _waveforms(times, kicken, vdd)
    high = _high(kicken, vdd)
    return int(numpy.count_nonzero(high[1:] & ~high[:-1]) + int(high[0]))


def refok_invalid_us(times, vdd, ref_ok, vref, final, band=0.01):
    """Time in us during which REF_OK is high (above the instantaneous VDD/2) while VREF is
    outside band of final."""
    times, vdd, ref_ok, vref = _waveforms(times, vdd, ref_ok, vref)
    if not (isinstance(final, (int, float, numpy.floating)) and math.isfinite(final) and final > 0):
        raise MeasureError("final VREF must be a positive number")
    return _time_in_us(times, _high(ref_ok, vdd) & (numpy.abs(vref - final) > band * final))


def vsel_away_us(times, vdd, gtap):
    """Time in us during which VSEL is off VTAP, that is the gate of the switch from VTAP is
    not above the instantaneous VDD/2."""
    times, vdd, gtap = _waveforms(times, vdd, gtap)
    return _time_in_us(times, ~_high(gtap, vdd))


def refok_recovery(times, vdd, ref_ok, start, end):
    """Time in us during which REF_OK is low between start and end, and whether it is high again
    at end."""
    times, vdd, ref_ok = _waveforms(times, vdd, ref_ok)
    if not (isinstance(start, (int, float)) and isinstance(end, (int, float))
            and times[0] <= start < end <= times[-1]):
        raise MeasureError("start and end must lie inside the run, start first")
    inside = (times >= start) & (times <= end)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples between start and end")
    high = _high(ref_ok[inside], vdd[inside])
    return _time_in_us(times[inside], ~high), bool(high[-1])


def deviation_pct(vref, settled):
    """Largest |VREF - settled| in percent of settled."""
    (vref,) = _vectors(vref)
    if not (isinstance(settled, (int, float, numpy.floating)) and math.isfinite(settled) and settled > 0):
        raise MeasureError("settled VREF must be a positive number")
    return float(numpy.abs(vref - settled).max() / settled * 100)


def supply_steps(times, vdd, vref, ref_ok, gtap, steps, band=0.01):
    """Figures of a run of supply steps, each step a (name, start, end) with its edge at start.

    Returns ({name: (refok_invalid_us, vsel_away_us, deviation_pct)}, refok_invalid_us,
    vsel_away_us), the last two summed over the steps. Each step is judged against VREF at its
    end. Where the macro is not running at the first edge (REF_OK or the VTAP switch's gate low),
    both totals are the whole stepped time.
    """
    times, vdd, vref, ref_ok, gtap = _waveforms(times, vdd, vref, ref_ok, gtap)
    try:
        steps = [(str(name), float(start), float(end)) for name, start, end in steps]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"garbled steps: {error}") from None
    if not steps or len({step[0] for step in steps}) != len(steps):
        raise MeasureError("need one or more steps with distinct names")
    previous = times[0]
    for name, start, end in steps:
        if not (math.isfinite(start) and math.isfinite(end) and previous <= start < end <= times[-1]):
            raise MeasureError(f"step {name} ({start}, {end}) is out of order or outside the run")
        if numpy.count_nonzero((times >= start) & (times <= end)) < 2:
            raise MeasureError(f"step {name} holds fewer than two samples")
        previous = end

    figures = {}
    for name, start, end in steps:
        inside = (times >= start) & (times <= end)
        settled = float(numpy.interp(end, times, vref))
        figures[name] = (refok_invalid_us(times[inside], vdd[inside], ref_ok[inside], vref[inside], settled, band),
                         vsel_away_us(times[inside], vdd[inside], gtap[inside]),
                         deviation_pct(vref[inside], settled))
    refok_total = sum(figure[0] for figure in figures.values())
    away_total = sum(figure[1] for figure in figures.values())

    # running at the first edge
    first = numpy.nonzero(times <= steps[0][1])[0][-1]
    if not (_high(ref_ok[first], vdd[first]) and _high(gtap[first], vdd[first])):
        whole_us = (steps[-1][2] - steps[0][1]) * 1e6
        refok_total = away_total = whole_us
    return figures, refok_total, away_total


def _crossing(times, vdd, excess, k):
    """(time, VDD) where excess goes through zero between samples k and k + 1, linearly."""
    share = excess[k] / (excess[k] - excess[k + 1])
    return (float(times[k] + share * (times[k + 1] - times[k])), float(vdd[k] + share * (vdd[k + 1] - vdd[k])))


def logic_edges(times, signal, vdd):
    """Rises and falls of a logic signal against the instantaneous VDD/2 (never below the logic
    floor), each a list of (time, VDD at that time) in time order."""
    times, signal, vdd = _waveforms(times, signal, vdd)
    excess = signal - numpy.maximum(vdd / 2, LOGIC_FLOOR_V)
    high = excess > 0
    rises, falls = [], []
    for k in numpy.nonzero(high[1:] != high[:-1])[0]:
        (rises if high[k + 1] else falls).append(_crossing(times, vdd, excess, k))
    return rises, falls


def ramp_thresholds(times, signal, vdd, fall_from):
    """VDD at the rise of a logic signal that holds into the plateau of a supply ramp (the last rise
    before fall_from) and at its first fall from fall_from on."""
    rises, falls = logic_edges(times, signal, vdd)
    rise = [edge for edge in rises if edge[0] < fall_from]
    if not rise or any(rise[-1][0] < edge[0] < fall_from for edge in falls):
        raise MeasureError("the signal is not high when the supply starts to fall")
    fall = [edge for edge in falls if edge[0] >= fall_from]
    if not fall:
        raise MeasureError("the signal does not fall on the falling supply")
    return rise[-1][1], fall[0][1]


def band_exit_vdd(times, vref, vdd, final, start, band=0.01, lasting_s=0.0):
    """VDD where VREF first leaves band of final from start on, for at least lasting_s or to the
    end, which passes over a shorter kick it recovers from."""
    times, vref, vdd = _waveforms(times, vref, vdd)
    if not (isinstance(final, (int, float, numpy.floating)) and math.isfinite(final) and final > 0):
        raise MeasureError("final VREF must be a positive number")
    excess = numpy.abs(vref - final) - band * final
    after = numpy.nonzero(times >= start)[0]
    if after.size == 0 or excess[after[0]] > 0:
        raise MeasureError("VREF is outside its band where the search starts")
    outside = excess[after] > 0
    for k in numpy.nonzero(outside[1:] & ~outside[:-1])[0] + 1:
        back = numpy.nonzero(~outside[k:])[0]
        if back.size == 0 or times[after[k + back[0]]] - times[after[k]] >= lasting_s:
            return _crossing(times, vdd, excess, after[k] - 1)[1]
    raise MeasureError(f"VREF never leaves its band for {lasting_s * 1e6:g} us")


def peak_current(times, current, level):
    """Peak of |current| in A, and the total time in us it spends above level."""
    times, current = _waveforms(times, current)
    magnitude = numpy.abs(current)
    return float(magnitude.max()), _time_in_us(times, magnitude > level)


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number such as '1u', '2.5m' or '10meg'."""
    word = str(text).strip().lower()
    for suffix in sorted(_SUFFIX, key=len, reverse=True):
        if word.endswith(suffix):
            head = word[: -len(suffix)]
            try:
                return float(head) * _SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"{text!r} is not a SPICE number") from None
