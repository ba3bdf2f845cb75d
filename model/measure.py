from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")
BANDS = 16


def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _time_axis(t, minimum=2):
    t = _vector("t", t, minimum)
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t


def _same_length(t, name, values):
    if values.size != t.size:
        raise ValueError(f"{name} has {values.size} points but t has {t.size}")


def _edge_times(edges, minimum=3):
    edges = _vector("edges", edges)
    if edges.size < minimum:
        raise ValueError(f"need at least {minimum} edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times are not strictly increasing")
    return edges


# crossings and edges

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the given direction, linearly interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _time_axis(t)
    v = _vector("v", v)
    _same_length(t, "v", v)
    level = _scalar("level", level)

    # a sample exactly on the level counts as high, so a touch gives one edge
    high = v >= level
    if edge == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    if index.size == 0:
        raise ValueError(f"v never crosses {level:g} on a {edge} edge")

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency_hz(edges):
    """Mean frequency from edge times, by the least-squares slope of time on index."""
    edges = _edge_times(edges)
    index = np.arange(edges.size, dtype=float)
    period = np.polyfit(index, edges - edges[0], 1)[0]
    return 1.0 / period


def tie_pp_s(edges, period=None):
    """Peak-to-peak time interval error of edges.

    Without a period the ideal clock is the least-squares line through the
    edges. With a period the ideal clock has that period, and its offset
    drops out of the peak-to-peak value.
    """
    edges = _edge_times(edges)
    index = np.arange(edges.size, dtype=float)
    relative = edges - edges[0]
    if period is None:
        slope, offset = np.polyfit(index, relative, 1)
        error = relative - (offset + slope * index)
    else:
        period = _scalar("period", period)
        if period <= 0:
            raise ValueError(f"period must be positive, got {period!r}")
        error = relative - period * index
    return float(np.max(error) - np.min(error))


def time_error_s(reference_edges, feedback_edges):
    """Time of each feedback edge minus the nearest reference edge (positive = late)."""
    reference = _edge_times(reference_edges, minimum=2)
    feedback = _vector("feedback_edges", feedback_edges)
    position = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    before = reference[position - 1]
    after = reference[position]
    nearest = np.where(feedback - before <= after - feedback, before, after)
    return feedback - nearest


def block_means(values, size=8):
    """Means of consecutive whole blocks of size values; a partial tail is dropped."""
    values = _vector("values", values)
    size = int(size)
    if size < 1:
        raise ValueError(f"block size must be at least 1, got {size}")
    count = values.size // size
    if count == 0:
        raise ValueError(f"fewer than {size} values for one block")
    return values[: count * size].reshape(count, size).mean(axis=1)


# power

def average_power_w(t, current, volts):
    """Mean power delivered by a source over the window.

    current is ngspice's branch current of the source, which flows into its
    + node, so a source that supplies power shows a negative current and the
    delivered power is -v*i. volts is a constant or a waveform on t.
    """
    t = _time_axis(t)
    current = _vector("current", current)
    _same_length(t, "current", current)
    if np.ndim(volts) == 0:
        volts = np.full(t.size, _scalar("volts", volts))
    else:
        volts = _vector("volts", volts)
        _same_length(t, "volts", volts)

    power = -volts * current
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t))
    return float(energy / (t[-1] - t[0]))


# tuning table

def _tuning_table(table):
    if not isinstance(table, dict) or not table:
        raise ValueError("tuning table must be a non-empty dict {(range, band): (f_fine0, f_fine63)}")
    for key in table:
        if (not isinstance(key, tuple) or len(key) != 2
                or not all(isinstance(k, (int, np.integer)) for k in key)):
            raise ValueError(f"tuning table key {key!r} is not an integer pair (range, band)")

    ranges = sorted({int(k[0]) for k in table})
    if ranges != list(range(len(ranges))):
        raise ValueError(f"range settings must run from 0 without a gap, got {ranges}")

    frequencies = {}
    for setting in ranges:
        for band in range(BANDS):
            if (setting, band) not in table:
                raise ValueError(f"tuning table has no entry for range {setting}, band {band}")
            entry = table[(setting, band)]
            try:
                f0, f63 = (float(f) for f in entry)
            except (TypeError, ValueError):
                raise ValueError(f"range {setting}, band {band}: entry {entry!r} is not a frequency pair") from None
            if not (np.isfinite(f0) and np.isfinite(f63)) or f0 <= 0 or f63 <= 0:
                raise ValueError(f"range {setting}, band {band}: frequencies must be positive, got {entry!r}")
            if f63 <= f0:
                raise ValueError(f"range {setting}, band {band}: fine 63 ({f63:g} Hz) is not above fine 0 ({f0:g} Hz)")
            frequencies[(setting, band)] = (f0, f63)
    extra = set(table) - set(frequencies)
    if extra:
        raise ValueError(f"tuning table has bands outside 0..{BANDS - 1}: {sorted(extra)}")

    for setting in ranges:
        for band in range(BANDS - 1):
            if frequencies[(setting, band + 1)][0] >= frequencies[(setting, band)][0]:
                raise ValueError(f"range {setting}: band {band + 1} is not below band {band} at fine 0")
    return ranges, frequencies


def band_overlaps(table):
    """Overlap in percent of every adjacent band pair, keyed by (range, lower band number)."""
    ranges, frequencies = _tuning_table(table)
    overlaps = {}
    for setting in ranges:
        for band in range(BANDS - 1):
            upper0, _ = frequencies[(setting, band)]
            lower0, lower63 = frequencies[(setting, band + 1)]
            overlaps[(setting, band)] = (lower63 - upper0) / (upper0 - lower0) * 100.0
    return overlaps


def band_overlap(table):
    """Tuning span and the least band overlap of a (range, band) table."""
    _, frequencies = _tuning_table(table)
    overlaps = band_overlaps(table)
    return {
        "f_min_hz": min(f0 for f0, _ in frequencies.values()),
        "f_max_hz": max(f63 for _, f63 in frequencies.values()),
        "overlap_pct": min(overlaps.values()),
    }


def worst_band_pair(table):
    """The (range, band) pair whose overlap with band + 1 is least."""
    overlaps = band_overlaps(table)
    return min(overlaps, key=overlaps.get)


# digital flags and buses

def lock_from_flag(t, flag, hold_s, level=0.9):
    """Time the flag last rose if it then stayed high to the end for at least hold_s.

    Returns None when the flag never rose, fell again, or was high for less
    than hold_s before the end of the window.
    """
    t = _time_axis(t)
    flag = _vector("flag", flag)
    _same_length(t, "flag", flag)
    hold_s = _scalar("hold_s", hold_s)
    if hold_s < 0:
        raise ValueError(f"hold_s must not be negative, got {hold_s!r}")
    level = _scalar("level", level)

    high = flag >= level
    if not high[-1]:
        return None
    low = np.nonzero(~high)[0]
    if low.size == 0:
        return None
    rise = float(crossings(t[low[-1]:], flag[low[-1]:], level, "rise")[0])
    if t[-1] - rise < hold_s:
        return None
    return rise


def sample_bus(t, bits, times, level=0.9):
    """Integer value of a bus at the given times; bits are waveforms, least significant first."""
    t = _time_axis(t)
    if bits is None or len(bits) == 0:
        raise ValueError("bits is missing")
    times = _vector("times", np.atleast_1d(times))
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times lie outside the waveform")
    level = _scalar("level", level)

    value = np.zeros(times.size, dtype=np.int64)
    for weight, bit in enumerate(bits):
        bit = _vector(f"bit {weight}", bit)
        _same_length(t, f"bit {weight}", bit)
        value += (np.interp(times, t, bit) >= level).astype(np.int64) << weight
    return value


# windows and settling

def _window(t, start, stop):
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if stop <= start:
        raise ValueError(f"window stop {stop:g} s is not after start {start:g} s")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the waveform ({t[0]:g} s to {t[-1]:g} s)")
    return start, stop


def _clip(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return times, values


def window_mean(t, v, start, stop):
    """Time-weighted mean of v from start to stop.

    Both ends are interpolated. ngspice's meas avg drops the part steps at
    each end instead, which reads a spiky supply current up to 1 % apart.
    """
    t = _time_axis(t)
    v = _vector("v", v)
    _same_length(t, "v", v)
    start, stop = _window(t, start, stop)
    times, values = _clip(t, v, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def settle_time_s(t, v, final, tolerance, stop=None):
    """Last time before stop at which v enters the band final +- tolerance.

    v must lie inside the band at stop, and outside it somewhere before.
    """
    t = _time_axis(t)
    v = _vector("v", v)
    _same_length(t, "v", v)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    if stop is not None:
        _, stop = _window(t, t[0], stop)
        t, v = _clip(t, v, t[0], stop)

    # positive outside the band, so entering it is a falling crossing
    outside = np.abs(v - final) - tolerance
    if outside[-1] > 0:
        raise ValueError(f"v is outside {final:g} +- {tolerance:g} at the end of the window")
    if np.all(outside <= 0):
        raise ValueError(f"v never leaves {final:g} +- {tolerance:g}")
    return float(crossings(t, outside, 0.0, "fall")[-1])


def tone_amplitude(t, v, frequency, start, stop):
    """Amplitude of the sine at frequency in v, by correlation over whole periods from start to stop."""
    t = _time_axis(t)
    v = _vector("v", v)
    _same_length(t, "v", v)
    frequency = _scalar("frequency", frequency)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    start, stop = _window(t, start, stop)
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"window holds {periods:.4g} periods of {frequency:g} Hz, not a whole number")

    times, values = _clip(t, v, start, stop)
    values = values - window_mean(times, values, start, stop)
    omega = 2 * np.pi * frequency

    def integral(weight):
        product = values * weight
        return np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times))

    in_phase = integral(np.sin(omega * times))
    quadrature = integral(np.cos(omega * times))
    return float(2 / (stop - start) * np.hypot(in_phase, quadrature))


def tone_transfers(times, errors, valid, frequencies, amplitudes, phases):
    """Closed-loop transfer at each injected tone, from a detector's time errors.

    The reference is moved by the sum of amplitudes[k] sin(2 pi frequencies[k] t + phases[k]), and errors
    are the detector's time errors (feedback minus the moved reference) at times. Only samples where valid
    is set count. The error at a tone is -(1 - H) times the tone, so H = 1 + error / tone, each taken by
    correlation with the tone over the same samples.
    """
    times = _vector("times", times, 16)
    if valid is None or errors is None:
        raise ValueError("errors and valid are needed")
    valid = np.asarray(valid, dtype=bool)
    if not (times.size == np.size(errors) == valid.size):
        raise ValueError("times, errors and valid must have one value each per sample")
    # invalid samples may hold no error (NaN), and count for nothing
    errors = _vector("errors", np.where(valid, np.asarray(errors, dtype=float), 0.0), 16)
    if np.sum(valid) < 16:
        raise ValueError("fewer than 16 valid samples")
    frequencies, amplitudes, phases = (np.asarray(x, dtype=float) for x in (frequencies, amplitudes, phases))
    if not (frequencies.shape == amplitudes.shape == phases.shape) or frequencies.ndim != 1 or frequencies.size == 0:
        raise ValueError("frequencies, amplitudes and phases must be one value each per tone")
    if np.any(frequencies <= 0) or np.any(amplitudes <= 0) or not np.all(np.isfinite(phases)):
        raise ValueError("tones need positive frequencies and amplitudes and finite phases")
    t, e = times[valid], errors[valid]
    transfers = []
    for frequency, amplitude, phase in zip(frequencies, amplitudes, phases):
        weight = np.exp(-2j * np.pi * frequency * t)
        tone = amplitude * np.sin(2 * np.pi * frequency * t + phase)
        transfers.append(1 + np.sum(e * weight) / np.sum(tone * weight))
    return np.array(transfers)


def minus_3db_hz(frequencies, magnitudes):
    """First frequency, rising, at which a closed loop's magnitude falls through 1/sqrt(2), log-interpolated."""
    frequencies = _vector("frequencies", frequencies, 2)
    magnitudes = _vector("magnitudes", magnitudes, 2)
    if frequencies.size != magnitudes.size or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must rise from above zero, with one magnitude each")
    level = 1 / np.sqrt(2)
    if magnitudes[0] < level:
        raise ValueError(f"the loop is below -3 dB already at {frequencies[0]:g} Hz")
    below = np.nonzero(magnitudes < level)[0]
    if below.size == 0:
        raise ValueError(f"the loop stays above -3 dB up to {frequencies[-1]:g} Hz")
    k = below[0]
    m0, m1 = 20 * np.log10(magnitudes[k - 1]), 20 * np.log10(magnitudes[k])
    x0, x1 = np.log10(frequencies[k - 1]), np.log10(frequencies[k])
    return float(10 ** (x0 + (20 * np.log10(level) - m0) / (m1 - m0) * (x1 - x0)))


# pulses and periods

def pulse_widths_s(t, v, level, start=None):
    """Width of every high pulse that rises after start, each to its next fall."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        start = _scalar("start", start)
        rises = rises[rises > start]
    if rises.size == 0:
        return np.zeros(0)
    ends = np.searchsorted(falls, rises, side="right")
    if ends[-1] >= falls.size:
        raise ValueError(f"the pulse rising at {rises[-1]:g} s does not fall before the end")
    return falls[ends] - rises


def duty_pct(t, v, level, skip, cycles):
    """Duty cycle in percent of the pulse at rise number skip (from 0), against the mean of the next cycles periods."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    skip, cycles = int(skip), int(cycles)
    if skip < 0 or cycles < 1:
        raise ValueError(f"need skip >= 0 and cycles >= 1, got {skip} and {cycles}")
    if rises.size < skip + cycles + 1:
        raise ValueError(f"need {skip + cycles + 1} rising edges, got {rises.size}")
    start = rises[skip]
    after = falls[falls > start]
    if after.size == 0:
        raise ValueError(f"no falling edge after the rise at {start:g} s")
    period = (rises[skip + cycles] - start) / cycles
    return float(100 * (after[0] - start) / period)


def period_shift(reference_edges, edges, average=4):
    """Largest change of the period, each taken over average cycles, against the reference edges.

    Edges are paired by index, so both lists must start on the same cycle.
    Returns the change as a fraction of the reference period.
    """
    reference = _edge_times(reference_edges, minimum=2)
    edges = _edge_times(edges, minimum=2)
    average = int(average)
    if average < 1:
        raise ValueError(f"average must be at least 1, got {average}")
    if reference.size != edges.size:
        raise ValueError(f"{edges.size} edges against {reference.size} reference edges")
    if edges.size <= average:
        raise ValueError(f"need more than {average} edges, got {edges.size}")
    period_reference = (reference[average:] - reference[:-average]) / average
    period = (edges[average:] - edges[:-average]) / average
    return float(np.max(np.abs(period - period_reference) / period_reference))


# ngspice tables

def table_rows(path, header):
    """Whitespace-split rows of a text table whose first line must be the given header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(header):
        raise ValueError(f"{path}: first line must be {' '.join(header)}")
    return lines[1:]


def read_header(path):
    """Column names of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise ValueError(f"{path} has no header line")
    return lines[0].split()


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for the requested names; the first column is the scale.
    """
    path = Path(path)
    header = read_header(path)
    lines = path.read_text().splitlines()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing[0]!r} in header {' '.join(header)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} contains NaN or infinity")
    return {name: data[:, header.index(name)] for name in names}
