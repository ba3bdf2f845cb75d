import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dco_bench, logic_search  # noqa: E402
from model import model_bench, phase_model  # noqa: E402


def ladder(low_hz=300e6, step=1.07, span=0.15, range_ratio=1.3, ranges=range(4)):
    """{(range, band): (fine 0, fine 63)}: each band 7 % below the last, each range 1.3 times the one below."""
    table = {}
    for range_trim in ranges:
        for band in range(16):
            top = low_hz * range_ratio ** range_trim * step ** (15 - band)
            table[(range_trim, band)] = (top, top * (1 + span))
    return table


def linear(table):
    return dco_bench.table_frequency(table)


def test_counts_of_the_search():
    assert logic_search.count(640e6) == 256
    assert logic_search.count(639.9e6) == 255
    with pytest.raises(logic_search.SearchError):
        logic_search.count(0.0)


def test_known_range_and_band():
    table = ladder()
    frequency = linear(table)
    # range 0 spans 300 MHz (band 15, fine 0) to 300 * 1.07^15 * 1.15 = 952 MHz, so every ratio takes it
    for ratio in logic_search.RATIOS:
        range_trim, band = logic_search.search(frequency, ratio)
        assert range_trim == 0
        counts = [logic_search.count(frequency(0, b, 32)) for b in range(16)]
        nearest = min(range(16), key=lambda b: (abs(counts[b] - 16 * ratio), b))
        assert band == nearest


def test_first_range_in_the_logic_order():
    # range 0 tops out below 640 MHz with 3 % to spare, so N = 16 takes range 1 and N = 8 range 0
    table = ladder(low_hz=200e6, step=1.05, range_ratio=1.5)
    frequency = linear(table)
    top = frequency(0, 0, 63)
    assert 330e6 < top < 640e6 * 1.03
    assert logic_search.search(frequency, 8)[0] == 0
    assert logic_search.search(frequency, 16)[0] == 1


def test_equal_bands_take_the_lower():
    target = 16 * 12

    def band_at(count):
        # fine 32 reads exactly `count` plus a fraction, with a fine range of about 15 %
        middle = count / 0.4e-6
        low = 0.93 * middle
        return (low, low + (middle - low) * 63 / 32)

    # band 4 one count above the target, band 5 one below, the others far away on their side
    table = {(0, band): band_at(target * 1.5 ** (4 - band) + 1.2) for band in range(4)}
    table[(0, 4)] = band_at(target + 1.2)
    table[(0, 5)] = band_at(target - 0.8)
    table |= {(0, band): band_at(target / 1.5 ** (band - 5) - 0.8) for band in range(6, 16)}
    frequency = linear(table)
    assert logic_search.count(frequency(0, 4, 32)) == target + 1
    assert logic_search.count(frequency(0, 5, 32)) == target - 1
    assert logic_search.search(frequency, 12) == (0, 4)


def test_no_range_and_bad_ratio():
    table = ladder(low_hz=700e6)
    with pytest.raises(logic_search.SearchError, match="no range"):
        logic_search.search(linear(table), 8)
    with pytest.raises(logic_search.SearchError, match="outside"):
        logic_search.search(linear(ladder()), 17)


def test_range_not_measured_fails():
    table = {key: value for key, value in ladder().items() if key[0] != 0}
    with pytest.raises(logic_search.SearchError, match="not measured"):
        logic_search.search(linear(table), 8)


def test_fine_code_by_interpolation():
    table = {(1, 3): (600e6, 690e6)}
    frequency = linear(table)
    assert logic_search.fine_for(frequency, 1, 3, 640e6) == 28
    assert logic_search.fine_for(frequency, 1, 3, 500e6) == 0
    assert logic_search.fine_for(frequency, 1, 3, 900e6) == 63


def test_bench_codes_follow_the_search():
    table = ladder(low_hz=200e6, step=1.05, range_ratio=1.5)
    codes = dco_bench.stored_codes(table)
    assert set(codes) == set(logic_search.RATIOS)
    for ratio, (range_trim, band, fine) in codes.items():
        assert (range_trim, band) == logic_search.search(linear(table), ratio)
        assert abs(linear(table)(range_trim, band, fine) / (ratio * 40e6) - 1) < 0.003


def test_drift_control_steps_only_changed_bits():
    codes = {8: (0, 5, 12), 9: (0, 4, 40), 16: (1, 2, 33)}
    estimates = {8: 320e6, 9: 360e6, 16: 640e6}
    text = dco_bench.drift_control(codes, estimates, -40, "table.txt")
    assert text.count("alterparam rcode=") == 2
    # each range starts at its lowest band, so range 0 runs from band 4 to band 5
    assert "alterparam rcode=0\nalterparam bcode=4\nalterparam fcode=40" in text
    assert text.count("option temp=-40") == 2
    for ratio, (range_trim, band, fine) in codes.items():
        assert f'echo "{ratio} {range_trim} {band} {fine} -40 $&freq $&spread" >> table.txt' in text
    # band 4 to 5 turns bit 0, fine 40 to 12 turns bits 2 and 5
    step = text.split("alterparam rcode=1")[0].split("set change = \"$&change\"")[1]
    altered = sorted(line.split()[1] for line in step.splitlines() if line.startswith("alter "))
    assert altered == ["vband0", "vfine2", "vfine5"]


def test_band_shifts_known_answer_and_order():
    readings = [[27.0, [[1, 3, 40, 640e6], [0, 8, 32, 320e6]]], [125.0, [[1, 3, 40, 704e6], [0, 8, 32, 304e6]]]]
    shifts = model_bench.band_shifts(readings, 27.0, 125.0)
    assert shifts[(1, 3)] == pytest.approx(0.10)
    assert shifts[(0, 8)] == pytest.approx(-0.05)
    back = model_bench.band_shifts(readings, 125.0, 27.0)
    assert back[(1, 3)] == pytest.approx(640 / 704 - 1)


def test_band_shifts_bad_input():
    readings = [[27.0, [[1, 3, 40, 640e6]]], [125.0, [[1, 3, 41, 700e6]]]]
    with pytest.raises(ValueError, match="different codes"):
        model_bench.band_shifts(readings, 27.0, 125.0)
    with pytest.raises(ValueError, match="no readings"):
        model_bench.band_shifts(readings, 27.0, -40.0)
    zero = [[27.0, [[1, 3, 40, 640e6]]], [125.0, [[1, 3, 40, 0.0]]]]
    with pytest.raises(ValueError, match="no frequency"):
        model_bench.band_shifts(zero, 27.0, 125.0)


def test_moved_oscillator_moves_only_its_bands():
    table = ladder()
    oscillator = phase_model.Oscillator(table, np.arange(64) / 63)
    moved = model_bench.moved_oscillator(oscillator, {(0, 3): 0.2, (0, 4): -0.1})
    assert moved.frequencies(0, 3)[17] == pytest.approx(1.2 * oscillator.frequencies(0, 3)[17])
    assert moved.frequencies(0, 4)[50] == pytest.approx(0.9 * oscillator.frequencies(0, 4)[50])
    assert moved.frequencies(0, 5)[50] == pytest.approx(oscillator.frequencies(0, 5)[50])
