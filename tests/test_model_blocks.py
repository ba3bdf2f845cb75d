import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import block_measure as bm, model_bench as mb, phase_model as pm  # noqa: E402
from model.loop_model import default_table  # noqa: E402

PERIOD = 1.5e-9


def edges_with_kicks(kick_times, shifts):
    still = np.arange(200) * PERIOD
    kicked = still.copy()
    for t, shift in zip(kick_times, shifts):
        kicked[still > t] -= shift
    return still, kicked


def test_sensitivity_known_answer_and_sign():
    kicks = 10e-9 + np.arange(12) * 2.05 * PERIOD
    shifts = np.where(np.arange(12) % 3 == 0, 2e-12, -1e-12)
    still, kicked = edges_with_kicks(kicks, shifts)
    result = bm.sensitivity_from_edges(still, kicked, kicks, 4e-15, 3)
    assert np.allclose(result[0][1], 2e-12 / 4e-15)
    assert np.allclose(result[1][1], -1e-12 / 4e-15)
    assert np.all((result[0][0] >= 0) & (result[0][0] < 1))


def test_sensitivity_rejects_garbled_edges():
    kicks = 10e-9 + np.arange(12) * 2.05 * PERIOD
    still, kicked = edges_with_kicks(kicks, np.zeros(12))
    with pytest.raises(ValueError):
        bm.sensitivity_from_edges(still, kicked[:-3], kicks, 4e-15, 3)
    with pytest.raises(ValueError):
        bm.sensitivity_from_edges(still, kicked, kicks[:4], 4e-15, 3)
    with pytest.raises(ValueError):
        bm.sensitivity_from_edges(still, kicked, kicks + 1e-6, 4e-15, 3)


def test_cubic_fit_known_answer():
    x = (np.arange(64) - 31.5) / 32
    y = 0.01 + 1.0 * x + 0.02 * x ** 2 - 0.005 * x ** 3
    frequencies = 600e6 + 40e6 * y
    coefficients = bm.cubic_fit(frequencies)
    span = (y[-1] - y[0]) / 2
    middle = (y[-1] + y[0]) / 2
    assert coefficients[1] == pytest.approx(1.0 / span, rel=1e-6)
    assert coefficients[2] == pytest.approx(0.02 / span, rel=1e-6)
    assert coefficients[3] == pytest.approx(-0.005 / span, rel=1e-6)
    assert coefficients[0] == pytest.approx((0.01 - middle) / span, abs=1e-9)
    with pytest.raises(ValueError):
        bm.cubic_fit(frequencies[:60])
    with pytest.raises(ValueError):
        bm.cubic_fit(frequencies[::-1])


def test_farthest_and_worst_pick_either_order():
    assert mb.farthest_from({8: 0.9e6, 16: 1.3e6}, 1e6) == (16, 1.3e6)
    assert mb.farthest_from({8: 1.3e6, 16: 0.9e6}, 1e6) == (8, 1.3e6)
    assert mb.farthest_from({8: 0.6e6, 16: 1.3e6}, 1e6) == (8, 0.6e6)
    assert mb.worst({(8, 9, 0): 2e-6, (9, 8, 0): 3e-6}) == ((9, 8, 0), 3e-6)
    assert mb.worst({(8, 9, 0): 3e-6, (9, 8, 0): 2e-6}) == ((8, 9, 0), 3e-6)
    assert mb.worst({(8, 9, 0): 3e-6, (9, 8, 0): math.inf})[1] == math.inf


def test_search_picks_range_and_band_that_hold_the_target():
    oscillator = pm.Oscillator(default_table(), np.arange(64) / 63)
    for ratio in (8, 12, 16):
        range_trim, band, steps = mb.search(oscillator, ratio)
        span = oscillator.frequencies(range_trim, band)
        assert span[0] < ratio * 40e6 < span[63]
        assert 10 <= np.searchsorted(span, ratio * 40e6) <= 54
        assert steps.track >= 1


def test_search_fails_out_of_reach():
    table = {key: (low * 0.3, high * 0.3) for key, (low, high) in default_table().items()}
    with pytest.raises(ValueError):
        mb.search(pm.Oscillator(table, np.arange(64) / 63), 16)


def test_frequency_from_bias_known_answer():
    bias = 0.74 + 0.0002 * np.arange(64)
    truth = 600e6 + 2e12 * (bias - 0.74) - 5e13 * (bias - 0.74) ** 2
    anchors = truth[list(bm.ANCHOR_CODES)]
    assert np.allclose(bm.frequency_from_bias(bias, anchors), truth, rtol=1e-9)
    # a DAC cell of the wrong size shows as a step back in bias, and so in frequency
    faulty = bias.copy()
    faulty[16:32] -= 0.0002 * 8
    curve = bm.frequency_from_bias(faulty, np.interp(faulty[list(bm.ANCHOR_CODES)], bias, truth))
    assert np.diff(curve)[15] < 0


def test_frequency_from_bias_rejects_bad_input():
    with pytest.raises(ValueError):
        bm.frequency_from_bias(np.zeros(63), np.ones(5))
    with pytest.raises(ValueError):
        bm.frequency_from_bias(np.full(64, np.nan), np.ones(5))


def test_check_table_rejects_crossed_codes_and_bands():
    table = default_table()
    bm.check_table(table)
    crossed = dict(table)
    crossed[(1, 3)] = (table[(1, 3)][1], table[(1, 3)][0])
    with pytest.raises(bm.SimulationError):
        bm.check_table(crossed)
    swapped = dict(table)
    swapped[(1, 3)], swapped[(1, 4)] = table[(1, 4)], table[(1, 3)]
    with pytest.raises(bm.SimulationError):
        bm.check_table(swapped)


def test_check_table_takes_the_end_bands_of_a_range_alone():
    table = default_table()
    sparse = {key: value for key, value in table.items() if key[0] != 0 or key[1] in (0, 15)}
    bm.check_table(sparse)
    crossed = dict(sparse)
    crossed[(0, 0)], crossed[(0, 15)] = sparse[(0, 15)], sparse[(0, 0)]
    with pytest.raises(bm.SimulationError):
        bm.check_table(crossed)


def range_ends(spans):
    """Ends of each range, (band 0 at fine 63, band 15 at fine 0), as the tuning table's first deck gives them."""
    ends = {}
    for range_trim, (top, bottom) in spans.items():
        ends[(range_trim, 0, 63)] = top
        ends[(range_trim, 15, 0)] = bottom
    return ends


def test_ranges_in_use_follow_the_search_order():
    # range 1 holds 520 to 640 MHz with the margin, range 0 the rest
    ends = range_ends({0: (700e6, 300e6), 1: (1000e6, 470e6), 2: (1200e6, 600e6), 3: (1400e6, 700e6)})
    assert bm.ranges_in_use(ends, range(8, 17), 40e6, (1, 2, 0, 3), 1.03) == [0, 1]
    # the order decides when two ranges hold a ratio
    assert bm.ranges_in_use(ends, [16], 40e6, (2, 1, 0, 3), 1.03) == [2]
    assert bm.ranges_in_use(ends, [16], 40e6, (1, 2, 0, 3), 1.03) == [1]
    # 470 MHz lies within 3 % of 12 x 40 MHz, so N = 12 falls to range 0
    assert bm.ranges_in_use(ends, [12], 40e6, (1, 2, 0, 3), 1.03) == [0]
    assert bm.ranges_in_use(ends, [12], 40e6, (1, 2, 0, 3), 1.0) == [1]


def test_ranges_in_use_are_the_ranges_the_calibration_takes():
    for scale in (0.9, 0.95, 1.0):
        table = {key: (low * scale, high * scale) for key, (low, high) in default_table().items()}
        ends = {}
        for range_trim in {key[0] for key in table}:
            ends[(range_trim, 0, 63)] = table[(range_trim, 0)][1]
            ends[(range_trim, 15, 0)] = table[(range_trim, 15)][0]
        oscillator = pm.Oscillator(table, np.arange(64) / 63)
        taken = sorted({mb.search(oscillator, ratio)[0] for ratio in mb.RATIOS})
        assert bm.ranges_in_use(ends, mb.RATIOS, mb.F_REF, mb.RANGE_ORDER, mb.RANGE_MARGIN) == taken


def test_ranges_in_use_take_every_range_when_a_ratio_finds_none():
    ends = range_ends({0: (600e6, 300e6), 1: (620e6, 460e6), 2: (630e6, 600e6), 3: (635e6, 700e6)})
    assert bm.ranges_in_use(ends, [8, 16], 40e6, (1, 2, 0, 3), 1.03) == [0, 1, 2, 3]


def test_ranges_in_use_reject_missing_or_garbled_ends():
    ends = range_ends({0: (700e6, 300e6), 1: (1000e6, 460e6), 2: (1200e6, 600e6), 3: (1400e6, 700e6)})
    missing = dict(ends)
    del missing[(1, 15, 0)]
    with pytest.raises(KeyError):
        bm.ranges_in_use(missing, [16], 40e6, (1, 2, 0, 3), 1.03)
    garbled = dict(ends)
    garbled[(1, 0, 63)] = math.nan
    with pytest.raises(ValueError):
        bm.ranges_in_use(garbled, [16], 40e6, (1, 2, 0, 3), 1.03)


def test_run_fails_without_its_values(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(bm.SimulationError):
        bm._run(deck, "values.txt")
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere) >> values.txt\n.endc\n.end\n")
    with pytest.raises(bm.SimulationError):
        bm._run(deck, "values.txt")
    deck.write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a) >> values.txt\n.endc\n.end\n")
    assert "v(a) = 1.0" in bm._run(deck, "values.txt")
    # every run leaves its cpu time beside the deck
    runs = [line.split() for line in (tmp_path / "cpu_seconds.txt").read_text().splitlines()]
    assert [name for name, _ in runs] == ["quiet.sp"] * 3
    assert all(float(seconds) >= 0 for _, seconds in runs)


def test_other_temperature_stays_in_range():
    assert bm.other_temperature(27.0) == 47.0
    assert bm.other_temperature(-40.0) == -20.0
    assert bm.other_temperature(125.0) == 105.0
    with pytest.raises(ValueError):
        bm.other_temperature(200.0)


# tracking bandwidth of the linearized loop

def test_tracking_bandwidth_follows_the_loop_and_is_none_for_a_falling_dac():
    from model.loop_model import bandwidth_hz
    loop = {"beta_s": 1.4e-12, "alpha_s": 0.05e-12, "sigma_s": 7e-12, "sync_fraction": 0.56}
    expected = bandwidth_hz(1.4e-12, 0.05e-12, 7e-12, 0.56)
    assert mb.tracking_bandwidth_hz(loop) == pytest.approx(expected)
    # twice the step, about twice the bandwidth
    assert mb.tracking_bandwidth_hz(loop | {"beta_s": 2.8e-12}) > 1.7 * expected
    assert mb.tracking_bandwidth_hz(loop | {"beta_s": -1.4e-12, "alpha_s": -0.05e-12}) == 0.0
    with pytest.raises(ValueError):
        mb.tracking_bandwidth_hz(loop | {"sigma_s": 0.0})
    with pytest.raises(KeyError):
        mb.tracking_bandwidth_hz({"beta_s": 1.4e-12})


# node noise from the printed values

def noise_values(levels, voltage=1e-9, impedance=1e3):
    values = {}
    for index in range(len(levels)):
        for k, frequency in enumerate(bm.NOISE_FREQUENCIES):
            values |= {f"sv_{index}_{k}": voltage * (k + 1), f"z_{index}_{k}": impedance / (index + 1),
                       f"fn_{index}_{k}": frequency, f"fa_{index}_{k}": frequency * (1 + 1e-9)}
    return values


def test_currents_from_values_known_answer():
    levels = (0.0, 0.7)
    result = bm.currents_from_values(noise_values(levels), levels)
    assert list(result) == [0.0, 0.7]
    assert result[0.0][0] == pytest.approx((1e-9 / 1e3) ** 2, rel=1e-12)
    assert result[0.7][4] == pytest.approx((5e-9 / 500) ** 2, rel=1e-12)
    assert all(len(value) == len(bm.NOISE_FREQUENCIES) for value in result.values())


@pytest.mark.parametrize("name, value", [("sv_1_3", None), ("z_0_2", 0.0), ("fn_1_4", 1e9), ("fa_0_0", 1e5), ("sv_0_1", math.nan)])
def test_currents_from_values_rejects_bad_values(name, value):
    levels = (0.0, 0.7)
    values = noise_values(levels)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ValueError):
        bm.currents_from_values(values, levels)


def test_dco_spectrum_reads_both_forms_of_block_data():
    phases = (np.arange(20) / 20).tolist()
    blocks = {"isf": {"0": [phases, [1000.0] * 20]},
              "cycle": {"phase": (np.arange(100) / 100).tolist(), "ring3": (0.7 + 0.7 * np.cos(np.arange(100) / 100 * 2 * np.pi)).tolist()},
              "noise_frequencies": list(bm.NOISE_FREQUENCIES),
              "node_noise": [[level, 1e-18, 1e-19, 1e-20, 1e-21, 1e-22] for level in (0.0, 0.7, 1.4)]}
    spectrum, full = mb.dco_spectrum(blocks)
    assert full and len(spectrum.shared) == 4
    assert spectrum.shared[0] == pytest.approx(9e6 * (1e-18 - 1e-22), rel=1e-9)
    earlier = dict(blocks, node_noise=[[level, 1e-18, 1e-22] for level in (0.0, 0.7, 1.4)])
    del earlier["noise_frequencies"]
    spectrum, full = mb.dco_spectrum(earlier)
    assert not full and spectrum.frequencies == (1e4,)
    garbled = dict(blocks, node_noise=[[level, 1e-18, 1e-22] for level in (0.0, 0.7, 1.4)])
    with pytest.raises(ValueError):
        mb.dco_spectrum(garbled)


def test_nearest_band_agrees_with_every_band():
    rng = np.random.default_rng(3)
    cases = [[400, 380, 350, 300, 270, 257, 254, 240, 220, 200, 180, 170, 160, 150, 140, 130],
             [400, 380, 350, 300, 270, 259, 255, 240, 220, 200, 180, 170, 160, 150, 140, 130],
             [300, 290, 280, 270, 266, 256, 256, 256, 240, 230, 220, 210, 200, 190, 180, 170],
             [250] * 16, [260] * 16, list(range(500, 340, -10)), list(range(200, 40, -10))]
    cases += [sorted(rng.integers(150, 400, 16).tolist(), reverse=True) for _ in range(40)]
    for counts in cases:
        read = []
        band = mb.nearest_band(lambda b: read.append(b) or counts[b], 256)
        assert band == min(range(16), key=lambda b: (abs(counts[b] - 256), b)), counts
        if len(set(counts)) == 16:
            assert len(set(read)) <= 7


def test_nearest_band_passes_a_failed_read_on():
    def count(band):
        raise ValueError("no period measured")
    with pytest.raises(ValueError):
        mb.nearest_band(count, 256)


def test_bias_from_printed_values():
    values = 0.7 + 2e-4 * np.arange(64)
    lines = [f"nbias_{code} = {value:.9e}" for code, value in zip(range(64), values)]
    text = "\n".join(lines[32:] + lines[:32])
    assert np.allclose(bm.bias_from_text(text), values, rtol=0, atol=1e-12)
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines[:63]))
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines + lines[5:6]))
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines[:10] + ["nbias_10 = nan"] + lines[11:]))
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines[:10] + ["nbias_10 = 0.7x"] + lines[11:]))
