import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402

F_CLK = 640e6
T_CLK = 1 / F_CLK


def square(duty=0.25, cycles=20, points=200, edge_s=50e-12, delay_s=0.3e-9):
    t = np.linspace(0, cycles * T_CLK, cycles * points + 1)
    phase = ((t - delay_s) % T_CLK) / T_CLK
    high = duty * T_CLK
    v = np.clip(np.minimum(phase * T_CLK / edge_s, (high + edge_s - phase * T_CLK) / edge_s), 0, 1)
    return t, 1.8 * v


# crossings

def test_sine_crossings_rise_and_fall():
    t = np.linspace(0, 10 * T_CLK, 501)
    v = 0.9 + 0.7 * np.sin(2 * np.pi * F_CLK * t - 0.4)
    start = 0.4 / (2 * np.pi * F_CLK)

    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")

    assert rise.size == 10 and fall.size == 10
    assert np.allclose(rise, start + np.arange(10) * T_CLK, atol=1e-13)
    assert np.allclose(fall, start + (np.arange(10) + 0.5) * T_CLK, atol=1e-13)


def test_square_edges_are_not_swapped():
    t, v = square(duty=0.25)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    width = fall[fall > rise[0]][: rise.size - 1] - rise[: rise.size - 1]
    assert np.allclose(width, 0.25 * T_CLK, atol=1e-13)


def test_crossing_on_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 0.5, 1.0])
    assert measure.crossings(t, v, 0.5).tolist() == [1.0]


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 0.2, 0.3], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 2], 0.5, "fall"),
    (None, [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], "abc", 0.5, "rise"),
])
def test_crossings_reject_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# frequency and tie

def test_frequency_of_sine():
    t = np.linspace(0, 40 * T_CLK, 2001)
    v = np.sin(2 * np.pi * F_CLK * t + 1.0)
    f = measure.frequency_hz(measure.crossings(t, v, 0.0))
    assert f == pytest.approx(F_CLK, rel=1e-6)


def test_frequency_ignores_zero_mean_jitter():
    k = np.arange(200)
    edges = 5e-9 + k * T_CLK + 3e-12 * np.sin(2 * np.pi * k / 10)
    assert measure.frequency_hz(edges) == pytest.approx(F_CLK, rel=1e-5)


def test_tie_of_known_sinusoid():
    k = np.arange(400)
    edges = 1e-9 + k * T_CLK + 5e-12 * np.sin(2 * np.pi * k / 20)
    assert measure.tie_pp_s(edges) == pytest.approx(10e-12, rel=1e-3)
    assert measure.tie_pp_s(edges, period=T_CLK) == pytest.approx(10e-12, rel=1e-6)


def test_tie_against_given_period_keeps_frequency_error():
    k = np.arange(101)
    edges = k * T_CLK * (1 + 1e-4)
    assert measure.tie_pp_s(edges) == pytest.approx(0.0, abs=1e-16)
    assert measure.tie_pp_s(edges, period=T_CLK) == pytest.approx(100 * T_CLK * 1e-4, rel=1e-6)


@pytest.mark.parametrize("edges", [[0.0, 1e-9], [], None, [0, 2e-9, 1e-9], [0, 1e-9, np.nan], [[0, 1], [2, 3]]])
def test_edge_measures_reject_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.frequency_hz(edges)
    with pytest.raises(ValueError):
        measure.tie_pp_s(edges)


@pytest.mark.parametrize("period", [0.0, -T_CLK, np.nan, "fast"])
def test_tie_rejects_bad_period(period):
    with pytest.raises(ValueError):
        measure.tie_pp_s(np.arange(10) * T_CLK, period=period)


def test_time_error_sign_and_pairing():
    reference = np.arange(10) * 25e-9
    feedback = reference[1:] + np.array([1e-9, -2e-9] * 4 + [0.0])
    error = measure.time_error_s(reference, feedback)
    assert np.allclose(error, [1e-9, -2e-9] * 4 + [0.0])


def test_block_means():
    values = np.repeat([1.0, -3.0, 5.0], 8)
    values = np.append(values, 100.0)
    assert measure.block_means(values, 8).tolist() == [1.0, -3.0, 5.0]
    with pytest.raises(ValueError):
        measure.block_means([1.0, 2.0], 8)


# power

def test_power_of_constant_supply():
    t = np.linspace(0, 1e-6, 11)
    assert measure.average_power_w(t, np.full(11, -2e-3), 1.8) == pytest.approx(3.6e-3, rel=1e-12)


def test_power_sign_follows_ngspice():
    t = np.linspace(0, 1e-6, 11)
    assert measure.average_power_w(t, np.full(11, 1e-3), 1.8) == pytest.approx(-1.8e-3, rel=1e-12)


def test_power_integrates_uneven_samples():
    t = np.concatenate([np.linspace(0, 0.5e-6, 1001), np.linspace(0.5e-6, 1e-6, 11)[1:]])
    current = np.where(t < 0.5e-6, -4e-3, -0.0)
    volts = np.full(t.size, 1.71)
    assert measure.average_power_w(t, current, volts) == pytest.approx(0.5 * 4e-3 * 1.71, rel=2e-3)


@pytest.mark.parametrize("t, current, volts", [
    (None, [-1e-3] * 3, 1.8),
    ([0, 1, 2], None, 1.8),
    ([0, 1, 2], [-1e-3] * 3, None),
    ([0, 1, 2], [-1e-3] * 2, 1.8),
    ([0, 1, 2], [-1e-3] * 3, [1.8] * 2),
    ([0, 2, 1], [-1e-3] * 3, 1.8),
    ([0, 1, 2], [-1e-3, np.nan, -1e-3], 1.8),
    ([0, 1, 2], [-1e-3] * 3, "1.8 V"),
    ([0, 0, 0], [-1e-3] * 3, 1.8),
])
def test_power_rejects_bad_input(t, current, volts):
    with pytest.raises(ValueError):
        measure.average_power_w(t, current, volts)


# tuning table

def tuning_table(ranges=2, dips=None):
    # 20 MHz band step and 30 MHz fine span give 50 % overlap everywhere
    table = {}
    for setting in range(ranges):
        scale = 1.1 ** setting
        for band in range(16):
            f0 = (600e6 - 20e6 * band) * scale
            table[(setting, band)] = (f0, f0 + 30e6 * scale)
    for (setting, band), pct in (dips or {}).items():
        scale = 1.1 ** setting
        f0 = table[(setting, band + 1)][0]
        table[(setting, band + 1)] = (f0, f0 + (20e6 + 0.2e6 * pct) * scale)
    return table


def test_band_overlap_of_known_table():
    result = measure.band_overlap(tuning_table(ranges=3))
    assert result["overlap_pct"] == pytest.approx(50.0, rel=1e-9)
    assert result["f_min_hz"] == pytest.approx(300e6, rel=1e-12)
    assert result["f_max_hz"] == pytest.approx(630e6 * 1.21, rel=1e-12)


@pytest.mark.parametrize("dips, worst", [
    ({(0, 3): 20.0, (1, 7): 10.0}, (1, 7)),
    ({(0, 3): 10.0, (1, 7): 20.0}, (0, 3)),
    ({(1, 2): 12.0, (1, 11): 30.0}, (1, 2)),
    ({(1, 2): 30.0, (1, 11): 12.0}, (1, 11)),
])
def test_band_overlap_picks_least_in_either_order(dips, worst):
    table = tuning_table(ranges=2, dips=dips)
    assert measure.band_overlap(table)["overlap_pct"] == pytest.approx(min(dips.values()), rel=1e-9)
    assert measure.worst_band_pair(table) == worst


def test_negative_overlap_is_reported():
    table = tuning_table(ranges=1, dips={(0, 5): -25.0})
    assert measure.band_overlap(table)["overlap_pct"] == pytest.approx(-25.0, rel=1e-9)


def broken_tables():
    missing = tuning_table()
    del missing[(1, 9)]
    gap = {(r * 2, b): f for (r, b), f in tuning_table().items()}
    nan = tuning_table()
    nan[(0, 4)] = (np.nan, 500e6)
    negative = tuning_table()
    negative[(1, 15)] = (-1.0, 300e6)
    inverted = tuning_table()
    inverted[(0, 2)] = (inverted[(0, 2)][1], inverted[(0, 2)][0])
    rising = tuning_table()
    rising[(0, 7)] = (rising[(0, 6)][0] + 1e6, rising[(0, 6)][1] + 1e6)
    extra = tuning_table()
    extra[(0, 16)] = (200e6, 220e6)
    garbled = tuning_table()
    garbled[(0, 3)] = "fast"
    bad_key = tuning_table()
    bad_key["range0"] = (1e6, 2e6)
    return [missing, gap, nan, negative, inverted, rising, extra, garbled, bad_key, {}, None, [1, 2]]


@pytest.mark.parametrize("table", broken_tables())
def test_band_overlap_rejects_bad_table(table):
    with pytest.raises(ValueError):
        measure.band_overlap(table)


# lock flag and bus

def flag_wave(edges, stop=10e-6):
    t = np.linspace(0, stop, 10001)
    flag = np.zeros_like(t)
    for rise, fall in edges:
        flag[(t >= rise) & (t < fall)] = 1.8
    return t, flag


def test_lock_flag_rise_time():
    t, flag = flag_wave([(3e-6, 1)])
    assert measure.lock_from_flag(t, flag, hold_s=1e-6) == pytest.approx(3e-6, abs=2e-9)


def test_lock_flag_takes_last_rise():
    t, flag = flag_wave([(2e-6, 4e-6), (6e-6, 1)])
    assert measure.lock_from_flag(t, flag, hold_s=1e-6) == pytest.approx(6e-6, abs=2e-9)


@pytest.mark.parametrize("edges, hold", [
    ([(2e-6, 8e-6)], 1e-6),
    ([], 1e-6),
    ([(9.5e-6, 1)], 1e-6),
    ([(-1, 1)], 1e-6),
])
def test_lock_flag_reports_no_lock(edges, hold):
    t, flag = flag_wave(edges)
    assert measure.lock_from_flag(t, flag, hold_s=hold) is None


def test_lock_flag_rejects_bad_input():
    t, flag = flag_wave([(3e-6, 1)])
    with pytest.raises(ValueError):
        measure.lock_from_flag(t, flag[:-1], 1e-6)
    with pytest.raises(ValueError):
        measure.lock_from_flag(t, flag, None)
    with pytest.raises(ValueError):
        measure.lock_from_flag(t, flag, -1e-6)


def test_sample_bus_bit_order():
    t = np.array([0.0, 1.0, 2.0])
    bits = [np.array([1.8, 0, 0]), np.array([0, 0, 1.8]), np.array([1.8, 1.8, 1.8])]
    assert measure.sample_bus(t, bits, [0.0, 1.0, 2.0]).tolist() == [5, 4, 6]
    with pytest.raises(ValueError):
        measure.sample_bus(t, bits, [3.0])
    with pytest.raises(ValueError):
        measure.sample_bus(t, [], [1.0])


# windows and settling

def test_window_mean_of_ramp_between_samples():
    t = np.linspace(0, 1e-6, 11)
    v = t * 1e6
    assert measure.window_mean(t, v, 0.25e-6, 0.65e-6) == pytest.approx(0.45, rel=1e-12)


def test_window_mean_weights_by_time():
    t = np.concatenate([np.linspace(0, 1e-6, 1001), [4e-6]])
    v = np.zeros(t.size)
    v[-1] = 3.0
    # a 0 V to 3 V ramp over the last 3 us averages 1.5 V there
    assert measure.window_mean(t, v, 0, 4e-6) == pytest.approx(1.5 * 3 / 4, rel=1e-12)


@pytest.mark.parametrize("start, stop", [
    (0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6), (-1e-9, 0.5e-6), (0.5e-6, 2e-6), (None, 1e-6),
])
def test_window_mean_rejects_bad_window(start, stop):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.window_mean(t, np.ones(11), start, stop)


def step_response(tau=100e-9, final=1.4, stop=2e-6, ring=None):
    t = np.linspace(0, stop, 20001)
    v = final * (1 - np.exp(-t / tau))
    if ring is not None:
        when, height = ring
        v = v + height * np.exp(-((t - when) / 20e-9) ** 2)
    return t, v


def test_settle_time_of_exponential():
    t, v = step_response(tau=100e-9)
    # 1 % band of an exponential is reached after ln(100) time constants
    assert measure.settle_time_s(t, v, 1.4, 0.014) == pytest.approx(100e-9 * np.log(100), rel=1e-4)


def test_settle_time_takes_the_last_entry():
    t, v = step_response(tau=100e-9, ring=(1.2e-6, 0.05))
    settle = measure.settle_time_s(t, v, 1.4, 0.014)
    assert 1.2e-6 < settle < 1.3e-6


def test_settle_time_ignores_disturbance_after_stop():
    t, v = step_response(tau=100e-9, ring=(1.8e-6, 0.05))
    assert measure.settle_time_s(t, v, 1.4, 0.014, stop=1.5e-6) == pytest.approx(100e-9 * np.log(100), rel=1e-4)


@pytest.mark.parametrize("final, tolerance", [(1.2, 0.014), (1.4, 0.0), (1.4, -0.01), (1.4, 5.0)])
def test_settle_time_fails_without_a_settling(final, tolerance):
    t, v = step_response()
    with pytest.raises(ValueError):
        measure.settle_time_s(t, v, final, tolerance)


def test_tone_amplitude_and_phase_independence():
    t = np.linspace(0, 1e-6, 4001)
    for phase in (0.0, 1.0, 2.5):
        v = 1.4 + 3e-3 * np.sin(2 * np.pi * 10e6 * t + phase) + 1e-3 * np.sin(2 * np.pi * 30e6 * t)
        assert measure.tone_amplitude(t, v, 10e6, 0.2e-6, 1.0e-6) == pytest.approx(3e-3, rel=1e-4)


def test_tone_amplitude_on_uneven_samples():
    t = np.sort(np.concatenate([np.linspace(0, 1e-6, 3001), np.linspace(0.3e-6, 0.35e-6, 500)]))
    v = 20e-3 * np.cos(2 * np.pi * 10e6 * t)
    assert measure.tone_amplitude(t, v, 10e6, 0.2e-6, 1.0e-6) == pytest.approx(20e-3, rel=1e-4)


@pytest.mark.parametrize("frequency, start, stop", [
    (10e6, 0.2e-6, 0.95e-6), (0.0, 0.2e-6, 1e-6), (10e6, 0.2e-6, 1.1e-6), (10e6, 0.2e-6, 0.25e-6),
])
def test_tone_amplitude_rejects_bad_window(frequency, start, stop):
    t = np.linspace(0, 1e-6, 4001)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.sin(2 * np.pi * 10e6 * t), frequency, start, stop)


# pulses and periods

def test_pulse_widths_of_high_pulses_not_low():
    t, v = square(duty=0.25, cycles=10)
    widths = measure.pulse_widths_s(t, v, 0.45)
    assert widths.size == 10
    # the edges are 50 ps ramps, so a quarter-height level widens each pulse by 25 ps
    assert np.allclose(widths, 0.25 * T_CLK + 25e-12, atol=1e-14)


def test_pulse_widths_after_start_and_short_pulse():
    t = np.linspace(0, 100e-9, 100001)
    v = np.zeros_like(t)
    for rise, width in ((10e-9, 2e-9), (30e-9, 0.3e-9), (60e-9, 1e-9)):
        v[(t >= rise) & (t < rise + width)] = 1.8
    widths = measure.pulse_widths_s(t, v, 0.45, start=20e-9)
    assert np.allclose(widths, [0.3e-9, 1e-9], atol=2e-12)
    assert measure.pulse_widths_s(t, v, 0.45, start=70e-9).size == 0


def test_pulse_widths_fail_on_an_open_pulse():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t > 5e-9, 1.8, 0.0)
    v[:100] = 1.8
    with pytest.raises(ValueError, match="does not fall"):
        measure.pulse_widths_s(t, v, 0.9)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_known_answer_and_not_inverted(duty):
    t, v = square(duty=duty, cycles=20, edge_s=20e-12)
    # ramps are symmetric, so the 50 % level keeps the duty exact
    assert measure.duty_pct(t, v, 0.9, 9, 8) == pytest.approx(100 * duty, abs=0.02)


def test_duty_needs_enough_edges():
    t, v = square(duty=0.5, cycles=10)
    with pytest.raises(ValueError, match="rising edges"):
        measure.duty_pct(t, v, 0.9, 9, 8)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.9, 0, 0)


def test_period_shift_known_answer():
    reference = np.arange(100) * 2e-9
    edges = reference.copy()
    # one edge late by 8 ps lengthens one four-cycle period by 2 ps in 2 ns
    edges[50:] += 8e-12
    assert measure.period_shift(reference, edges, 4) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("early, late", [(-4e-12, 8e-12), (8e-12, -4e-12)])
def test_period_shift_worst_in_either_order_and_sign(early, late):
    reference = np.arange(100) * 2e-9
    edges = reference.copy()
    edges[20:] += early
    edges[70:] += late
    shift = max(abs(early), abs(late)) / 4 / 2e-9
    assert measure.period_shift(reference, edges, 4) == pytest.approx(shift, rel=1e-6)


@pytest.mark.parametrize("reference, edges, average", [
    (np.arange(10) * 1.0, np.arange(9) * 1.0, 4),
    (np.arange(4) * 1.0, np.arange(4) * 1.0, 4),
    (np.arange(10) * 1.0, np.arange(10) * 1.0, 0),
    (np.arange(10) * 1.0, np.arange(10)[::-1] * 1.0, 4),
    (None, np.arange(10) * 1.0, 4),
])
def test_period_shift_rejects_bad_edges(reference, edges, average):
    with pytest.raises(ValueError):
        measure.period_shift(reference, edges, average)


# ngspice tables

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(a)  i(vdd)\n 0.0 1.0 -2e-3\n 1e-9 1.5 -3e-3 \n\n 2e-9 1.8 -1e-3\n")
    wave = measure.read_wrdata(path, ["time", "i(vdd)"])
    assert wave["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert wave["i(vdd)"].tolist() == [-2e-3, -3e-3, -1e-3]


@pytest.mark.parametrize("text, match", [
    (None, "missing"),
    ("", "header"),
    ("time v(a)\n0 1\n1 2\n", "no column"),
    ("time v(a) i(vdd)\n0 1 2\n", "fewer than two"),
    ("time v(a) i(vdd)\n0 1 2\n1 2\n", "expected 3 fields"),
    ("time v(a) i(vdd)\n0 1 2\n1 2 x\n", "cannot parse"),
    ("time v(a) i(vdd)\n0 1 2\n1 2 nan\n", "NaN"),
])
def test_read_wrdata_rejects_bad_files(tmp_path, text, match):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=match):
        measure.read_wrdata(path, ["time", "i(vdd)"])


def one_pole_loop(gain, frequencies, amplitudes, phases, cycles=1 << 14, period=25e-9):
    """Reference moved by the tones; the output follows it through y[n] = (1 - gain) y[n-1] + gain x[n]."""
    t = np.arange(cycles) * period
    x = np.sum(amplitudes[:, None] * np.sin(2 * np.pi * frequencies[:, None] * t[None, :] + phases[:, None]), axis=0)
    y = np.zeros(cycles)
    for n in range(1, cycles):
        y[n] = (1 - gain) * y[n - 1] + gain * x[n]
    return t, y - x


def tones(cycles=1 << 14, period=25e-9):
    spacing = 1 / (cycles * period)
    frequencies = np.array([round(f / spacing) * spacing for f in (0.25e6, 0.35e6, 0.5e6, 0.71e6, 1e6, 1.41e6, 2e6, 2.83e6, 4e6)])
    return frequencies, np.full(frequencies.size, 1e-12), np.pi * np.arange(frequencies.size) ** 2 / frequencies.size


def test_tone_transfers_and_bandwidth_of_a_one_pole_loop():
    # |H| = 1/sqrt(2) where cos w = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g)): 1.0369 MHz at g = 0.15 and 40 MHz
    frequencies, amplitudes, phases = tones()
    t, errors = one_pole_loop(0.15, frequencies, amplitudes, phases)
    valid = np.ones(t.size, dtype=bool)
    valid[:200] = False
    transfers = measure.tone_transfers(t, errors, valid, frequencies, amplitudes, phases)
    w = 2 * np.pi * frequencies * 25e-9
    exact = 0.15 / np.abs(1 - 0.85 * np.exp(-1j * w))
    assert np.abs(transfers) == pytest.approx(exact, rel=0.01)
    assert measure.minus_3db_hz(frequencies, np.abs(transfers)) == pytest.approx(1.0369e6, rel=0.05)
    t, errors = one_pole_loop(0.075, frequencies, amplitudes, phases)
    half = measure.minus_3db_hz(frequencies, np.abs(measure.tone_transfers(t, errors, valid, frequencies, amplitudes, phases)))
    assert half == pytest.approx(0.4966e6, rel=0.05)


def test_tone_transfers_error_sign():
    # reference minus output instead of output minus reference gives |2 - H|, which never falls to -3 dB
    frequencies, amplitudes, phases = tones()
    t, errors = one_pole_loop(0.15, frequencies, amplitudes, phases)
    magnitudes = np.abs(measure.tone_transfers(t, -errors, np.ones(t.size, dtype=bool), frequencies, amplitudes, phases))
    with pytest.raises(ValueError):
        measure.minus_3db_hz(frequencies, magnitudes)


def test_tone_transfers_skip_invalid_samples_and_reject_garbled_input():
    frequencies, amplitudes, phases = tones()
    t, errors = one_pole_loop(0.15, frequencies, amplitudes, phases)
    valid = np.ones(t.size, dtype=bool)
    valid[5000:5100] = False
    errors[5000:5100] = np.nan
    assert np.all(np.isfinite(measure.tone_transfers(t, errors, valid, frequencies, amplitudes, phases)))
    with pytest.raises(ValueError):
        measure.tone_transfers(t, errors, np.ones(t.size, dtype=bool), frequencies, amplitudes, phases)
    with pytest.raises(ValueError):
        measure.tone_transfers(t[:-1], errors[:-1] * 0, valid, frequencies, amplitudes, phases)
    with pytest.raises(ValueError):
        measure.tone_transfers(t, errors, np.zeros(t.size, dtype=bool), frequencies, amplitudes, phases)
    with pytest.raises(ValueError):
        measure.tone_transfers(t, errors, valid, frequencies, amplitudes[:-1], phases)
    with pytest.raises(ValueError):
        measure.tone_transfers(t, None, valid, frequencies, amplitudes, phases)


def test_minus_3db_takes_the_first_fall_and_rejects_what_does_not_bracket():
    f = [1e5, 2e5, 4e5, 8e5, 1.6e6]
    # peaking above 1 before the fall; the first fall is between 4e5 and 8e5
    assert 4e5 < measure.minus_3db_hz(f, [1.0, 1.2, 0.9, 0.5, 0.8]) < 8e5
    assert measure.minus_3db_hz(f, [1.0, 1.0, 1.0, 1 / np.sqrt(2) ** 2, 0.1]) == pytest.approx(4e5 * 2 ** 0.5, rel=1e-6)
    with pytest.raises(ValueError):
        measure.minus_3db_hz(f, [0.5, 0.4, 0.3, 0.2, 0.1])
    with pytest.raises(ValueError):
        measure.minus_3db_hz(f, [1.0] * 5)
    with pytest.raises(ValueError):
        measure.minus_3db_hz(f[::-1], [1.0, 1.0, 1.0, 0.5, 0.1])
    with pytest.raises(ValueError):
        measure.minus_3db_hz(f, [1.0, 1.0, 0.5])
