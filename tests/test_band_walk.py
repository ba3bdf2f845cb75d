import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dco_bench, logic_search, model_bench, phase_model  # noqa: E402
from model.logic_search import BandSteps, WORD_HIGH, WORD_LOW  # noqa: E402

STEPS = BandSteps(band=tuple(3000 + 100 * b for b in range(15)), up={0: 12000, 1: 11000}, down={1: 9000, 2: 8000})


def ladder(low_hz=300e6, step=1.03, span=0.13, range_ratio=1.4, ranges=range(4)):
    """{(range, band): (fine 0, fine 63)}: each band 3 % below the last, each range 1.4 times the one below."""
    table = {}
    for range_trim in ranges:
        for band in range(16):
            bottom = low_hz * range_ratio ** range_trim * step ** (15 - band)
            table[(range_trim, band)] = (bottom, bottom * (1 + span))
    return table


# write walk

def test_two_band_steps_of_drift_walk_two_bands_faster():
    # within one step of the window's edge, so one step of drift leaves the word above 57
    stored = 50 << 8
    drift = STEPS.band[4] + STEPS.band[3]
    band, word, offset, taken = logic_search.load_walk(stored + drift, 5, STEPS)
    assert (band, word, offset, taken) == (3, stored, -drift, 2)


def test_two_band_steps_of_drift_walk_two_bands_slower():
    stored = 10 << 8
    drift = -(STEPS.band[5] + STEPS.band[6])
    band, word, offset, taken = logic_search.load_walk(stored + drift, 5, STEPS)
    assert (band, word, offset, taken) == (7, stored, -drift, 2)


def test_a_word_inside_the_window_takes_no_step():
    for total in (WORD_LOW, 30 << 8, WORD_HIGH):
        assert logic_search.load_walk(total, 9, STEPS) == (9, total, 0, 0)


def test_each_step_reads_its_own_band_pair():
    # one step short of the window from band 9 needs band 8's step only
    band, word, offset, taken = logic_search.load_walk(WORD_HIGH + STEPS.band[8], 9, STEPS)
    assert (band, word, offset, taken) == (8, WORD_HIGH, -STEPS.band[8], 1)
    band, word, offset, taken = logic_search.load_walk(WORD_HIGH + STEPS.band[8] + 1, 9, STEPS)
    assert (band, offset, taken) == (7, -STEPS.band[8] - STEPS.band[7], 2)


def test_band_0_and_15_stop_the_walk():
    band, word, offset, taken = logic_search.load_walk(WORD_HIGH + STEPS.band[1] + STEPS.band[0] + 5000, 2, STEPS)
    assert (band, word, offset, taken) == (0, WORD_HIGH, -STEPS.band[1] - STEPS.band[0], 2)
    band, word, offset, taken = logic_search.load_walk(WORD_LOW - STEPS.band[14] - 5000, 14, STEPS)
    assert (band, word, offset, taken) == (15, WORD_LOW, STEPS.band[14], 1)
    assert logic_search.load_walk(0, 15, STEPS) == (15, WORD_LOW, 0, 0)
    assert logic_search.load_walk(20000, 0, STEPS) == (0, WORD_HIGH, 0, 0)


# steps in lock and the drift register

def test_lock_step_within_and_across_ranges():
    assert logic_search.lock_step(1, 6, True, STEPS) == (1, 5, -STEPS.band[5])
    assert logic_search.lock_step(1, 6, False, STEPS) == (1, 7, STEPS.band[6])
    # band 0 to band 1 of the range above, band 15 to band 14 of the range below
    assert logic_search.lock_step(1, 0, True, STEPS) == (2, 1, STEPS.band[0] - 11000)
    assert logic_search.lock_step(1, 15, False, STEPS) == (0, 14, 9000 - STEPS.band[14])


def test_lock_step_stops_where_no_boundary_was_counted():
    assert logic_search.lock_step(2, 0, True, STEPS) is None
    assert logic_search.lock_step(3, 0, True, STEPS) is None
    assert logic_search.lock_step(0, 15, False, STEPS) is None


def test_drift_register_leaves_out_the_steps_and_wraps():
    assert logic_search.drift_register(9000, 8000, -3000) == 4000
    assert logic_search.drift_register(5000, 8000, 0) == -3000
    assert logic_search.drift_register(16383 + 1000, 0, -1000) == 18383 - 32768


# steps that the sequencer measures

def test_scaled_step_known_answer():
    # 24 counts over a mean of 1012 is 194 in 1/8192, and 194 * 512 // 32 is 3104
    assert logic_search.scaled_step(1024, 1000, 32) == 3104
    assert logic_search.scaled_step(1000, 1024, 32) == logic_search.STEP_MAX
    with pytest.raises(logic_search.SearchError):
        logic_search.scaled_step(1024, 1000, 0)


def test_measured_steps_count_the_range_of_n16_and_one_above():
    table = ladder()
    frequency = dco_bench.table_frequency(table)
    steps = logic_search.measured_steps(frequency, 1, 32)
    counts = [logic_search.pair_count(frequency(1, band, 32)) for band in range(16)]
    assert steps.band == tuple(logic_search.scaled_step(counts[b], counts[b + 1], 32) for b in range(15))
    # ranges 0 to 2 are counted, so range 3 has no boundary
    assert set(steps.up) == {0, 1}
    assert set(steps.down) == {1, 2}
    fast = [logic_search.pair_count(frequency(r, 0, 32)) for r in range(3)]
    assert steps.up[1] == logic_search.scaled_step(fast[2], fast[1], 32)


# the model's use of them

def oscillator():
    return phase_model.Oscillator(ladder(), np.arange(64) / 63)


def test_tracked_band_steps_in_lock_until_the_word_is_inside():
    shares = phase_model.dither_shares()
    ratio, entry = 12, {"range": 1, "band": 12}
    word = phase_model.solved_word(oscillator().periods(1, 12), shares, ratio * 40e6)
    assert 20 << 8 < word < 24 << 8
    assert model_bench.tracked_band(oscillator(), shares, entry, ratio, STEPS) == (1, 12, 0)
    # 10 % slower puts 480 MHz above band 12 and at fine 62 of band 11, so two faster steps;
    # 8 % faster puts it below bands 12 and 13, so two slower steps
    assert model_bench.tracked_band(oscillator(), shares, entry, ratio, STEPS, scale=0.90) == \
        (1, 10, -STEPS.band[11] - STEPS.band[10])
    assert model_bench.tracked_band(oscillator(), shares, entry, ratio, STEPS, scale=1.08) == \
        (1, 14, STEPS.band[12] + STEPS.band[13])


def test_tracked_band_none_beyond_the_counted_ranges():
    shares = phase_model.dither_shares()
    assert model_bench.tracked_band(oscillator(), shares, {"range": 2, "band": 0}, 16, STEPS, scale=0.5) is None


def test_every_band_fills_between_the_stored_bands():
    table = ladder(ranges=range(2))
    filled = model_bench.every_band({(0, 2): -0.06, (0, 6): -0.08, (1, 3): 0.01}, table)
    assert set(filled) == set(table)
    assert filled[(0, 4)] == pytest.approx(-0.07)
    assert filled[(0, 0)] == pytest.approx(-0.06)
    assert filled[(0, 15)] == pytest.approx(-0.08)
    assert filled[(1, 12)] == pytest.approx(0.01)
    assert model_bench.every_band({(1, 3): 0.02, (1, 5): 0.04}, table)[(0, 7)] == pytest.approx(0.03)
    with pytest.raises(ValueError):
        model_bench.every_band({}, table)
