import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import block_measure as bm, logic_mirror as mlogic, model_bench as mb, phase_model as pm  # noqa: E402
from model.loop_model import default_table  # noqa: E402
from model.spice_run import SimulationError  # noqa: E402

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


# ring noise by path

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("vector, path", [
    ("onoise.m.xdco.xsn1.msky130_fd_pr__nfet_01v8", "own"), ("onoise.m.xdco.xip1.msky130_fd_pr__pfet_01v8", "own"),
    ("onoise.m.xdco.xsn_1.msky130_fd_pr__nfet_01v8", "own"), ("onoise.m.xdco.xsp3.msky130_fd_pr__pfet_01v8_lvt", "vreg"),
    ("onoise.m.xdco.xin_2.msky130_fd_pr__nfet_01v8", "vreg"), ("onoise.m.xdco.xnbias.msky130_fd_pr__nfet_01v8", "shared"),
    ("onoise.m.xdco.xfine1.msky130_fd_pr__pfet_01v8_lvt", "shared"), ("onoise.m.xdco.xbank1.xswitch0.msky130_fd_pr__nfet_01v8", "shared"),
    ("onoise_r.xbias.xrs.rbody", "shared"), ("onoise_q.xregulator.xref_pnp.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "vreg"),
    ("onoise.m.xlevel_shifter.xn1.msky130_fd_pr__nfet_01v8", "vreg"), ("onoise_rband0", "bench"),
    ("onoise.m.xdco.xshunt5_switch.msky130_fd_pr__nfet_01v8", "vreg"), ("onoise_r.xdco.xshunt_filter.rbody", "vreg"),
    ("onoise.m.xdco.xrange1_switch_1.msky130_fd_pr__nfet_01v8", "own"), ("onoise.m.xdco.xfine_nd.msky130_fd_pr__nfet_01v8", "shared"),
    ("onoise.m.xdivider_input.x0.msky130_fd_pr__nfet_01v8", "bench"), ("onoise_spectrum", None), ("inoise_spectrum", None)])
def test_noise_path_of_each_device(vector, path):
    assert bm.noise_path(vector) == path


def test_path_densities_from_a_noise_plot():
    vectors = bm.read_ascii_raw(CASES / "ring_noise_raw.txt")
    assert vectors["frequency"].tolist() == [1e4, 1e6]
    densities = bm.path_densities(vectors)
    assert densities["own"] == pytest.approx([9e-22, 3.6e-23], rel=1e-9)
    assert densities["vreg"] == pytest.approx([1e-24 + 4e-20, 2.5e-25 + 9e-22], rel=1e-9)
    assert densities["shared"] == pytest.approx([1.6e-19 + 1e-20, 1.6e-21 + 1e-22], rel=1e-9)
    assert densities["bench"] == pytest.approx([1e-28, 1e-28], rel=1e-9)


def test_path_densities_fail_on_a_missing_device(tmp_path):
    vectors = bm.read_ascii_raw(CASES / "ring_noise_raw.txt")
    del vectors["onoise.m.xdco.xnbias.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(ValueError):
        bm.path_densities(vectors)
    del vectors["onoise_spectrum"]
    with pytest.raises(ValueError):
        bm.path_densities(vectors)


def test_read_ascii_raw_rejects_short_or_garbled_files(tmp_path):
    text = (CASES / "ring_noise_raw.txt").read_text()
    for bad in (text[:-40], text.replace("1.000000000000000e-06", "1.0e-0x"), text.replace("No. Points: 2", "No. Points: 3")):
        path = tmp_path / "bad.raw"
        path.write_text(bad)
        with pytest.raises(SimulationError):
            bm.read_ascii_raw(path)
    with pytest.raises(SimulationError):
        bm.read_ascii_raw(tmp_path / "missing.raw")


def ring_cycle(shift=0.0):
    phase = np.arange(100) / 100
    return {"phase": phase, "ring1": 0.7 + 0.7 * np.cos(2 * np.pi * (phase - shift)),
            "ring2": 0.7 + 0.7 * np.cos(2 * np.pi * (phase - shift - 1 / 3)),
            "ring3": 0.7 + 0.7 * np.cos(2 * np.pi * (phase - shift - 2 / 3))}


def test_noise_phases_gather_around_the_edges_of_ring1():
    phases = bm.noise_phases(ring_cycle())
    assert np.all(np.diff(phases) > 0) and phases[0] >= 0 and phases[-1] < 1
    # ring1 crosses its middle at 0.25 and 0.75 of the cycle
    for crossing in (0.25, 0.75):
        assert np.sum(np.abs(phases - crossing) < 0.08) >= 5
    moved = bm.noise_phases(ring_cycle(0.1))
    assert np.sum(np.abs(moved - 0.35) < 0.08) >= 5 and np.sum(np.abs(moved - 0.85) < 0.08) >= 5
    with pytest.raises(ValueError):
        bm.noise_phases(ring_cycle() | {"ring1": np.full(100, 0.7)})


def test_dco_spectrum_needs_the_ring_noise():
    phases = (np.arange(20) / 20).tolist()
    ring_noise = {"phases": (np.arange(12) / 12).tolist(), "frequencies": list(bm.NOISE_FREQUENCIES),
                  **{path: [[1e-22] * 5] * 12 for path in bm.NOISE_PATHS}}
    blocks = {"isf": {"0": [phases, [1000.0] * 20]}, "ring_noise": ring_noise}
    paths, total = mb.dco_spectrum(blocks)
    assert total.white == pytest.approx(3e6 * 1e-22, rel=1e-9)
    assert paths["vreg"].shared[0] == pytest.approx(9e6 * 1e-22, rel=1e-9)
    with pytest.raises(ValueError):
        mb.dco_spectrum({"isf": blocks["isf"], "node_noise": []})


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
    lines = [f"stages_{code} = {value:.9e}" for code, value in zip(range(64), values)]
    text = "\n".join(lines[32:] + lines[:32])
    assert np.allclose(bm.bias_from_text(text), values, rtol=0, atol=1e-12)
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines[:63]))
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines + lines[5:6]))
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines[:10] + ["stages_10 = nan"] + lines[11:]))
    with pytest.raises(bm.SimulationError):
        bm.bias_from_text("\n".join(lines[:10] + ["stages_10 = 0.7x"] + lines[11:]))


def test_worst_fractions_pick_the_largest_in_either_order():
    ties = {8: {0: 30e-12, 130: 44e-12, 7: 20e-12}, 16: {208: 25e-12, 3: 10e-12}}
    worst, ratio = mb.worst_fractions(ties)
    assert worst == {8: (130, 44e-12), 16: (208, 25e-12)} and ratio == 8
    swapped = {8: {0: 30e-12, 130: 24e-12}, 16: {208: 45e-12, 3: 10e-12}}
    worst, ratio = mb.worst_fractions(swapped)
    assert worst[8] == (0, 30e-12) and ratio == 16
    with pytest.raises(ValueError):
        mb.worst_fractions({8: {}})
    with pytest.raises(ValueError):
        mb.worst_fractions({})


class LockRun:
    def __init__(self, locks, errors):
        self.locks, self.errors = locks, errors


def test_locked_errors_and_lock_drops():
    # locks[i] is the flag on edge i, errors[i] the decision of that edge
    locks = [False, False, True, True, False, True, True, False, False, True]
    errors = [5.0, 4.0, 1.0, -1.0, 300.0, 2.0, -2.0, 250.0, 100.0]
    run = LockRun(locks, errors)
    assert mb.locked_errors(run).tolist() == [1.0, -1.0, 2.0, -2.0]
    assert mb.locked_errors(run, start_s=5 * 25e-9).tolist() == [2.0, -2.0]
    assert mb.lock_drops(run) == 2
    assert mb.lock_drops(LockRun([True] * 5, [0.0] * 4)) == 0
    assert mb.lock_drops(LockRun([False, True, True], [0.0] * 2)) == 0
    with pytest.raises(ValueError):
        mb.locked_errors(LockRun([True, True], [0.0] * 3))


def test_detector_deck_stops_after_the_balance_run():
    text = bm.BBPD_DECK.read_text()
    deck = bm.detector_deck(text, '.include "header.spice"\n')
    assert deck.splitlines()[0] == text.splitlines()[0]
    assert deck.splitlines()[1] == '.include "header.spice"'
    assert bm.BALANCE_LINE in deck and "bbpd_power.txt" not in deck
    assert deck.rstrip().endswith(".endc\n.end") and deck.count("\nend\n") == text[:text.index(bm.BALANCE_LINE)].count("\nend\n") + 1
    with pytest.raises(SimulationError):
        bm.detector_deck(text.replace(bm.BALANCE_LINE, ""), "")


def test_detector_noise_referred_to_time():
    # 10 nV/sqrt(Hz) over 1/(2 x 50 ps) is 1 mV rms, over a slope of 0.8 x 1.8 V / 50 ps
    assert bm.detector_noise_s(10e-9, 50e-12, 1.8) == pytest.approx(1e-3 / (1.44 / 50e-12), rel=1e-9)
    assert bm.detector_noise_s(20e-9, 50e-12, 1.8) == pytest.approx(2 * bm.detector_noise_s(10e-9, 50e-12, 1.8))
    for bad in ((0.0, 50e-12, 1.8), (1e-8, -1.0, 1.8), (math.nan, 50e-12, 1.8)):
        with pytest.raises(ValueError):
            bm.detector_noise_s(*bad)


def test_noise_for_takes_the_measured_detector():
    found = mb.noise_for(None, {"offset_s": 1.44e-12, "noise_s": 0.03e-12})
    assert found.offset_s == 1.44e-12
    assert found.detector_s == pytest.approx(math.hypot(0.03e-12, mb.REFERENCE_JITTER_S), rel=1e-12)
    with pytest.raises(ValueError):
        mb.noise_for(None, {"offset_s": math.nan, "noise_s": 0.0})


def test_calibration_windows_coarse_first_and_steps_recorded():
    trim = mlogic.GainTrim(6)
    after = []
    assert not mb.calibration_windows(trim, after)
    assert trim.coarse and after == []
    trim.windows, trim.step = 1, 84
    mb.calibration_windows(trim, after)
    trim.windows, trim.step = 2, 70
    mb.calibration_windows(trim, after)
    assert after == [84, 70] and trim.coarse
    trim.windows = mlogic.COARSE_WINDOWS
    mb.calibration_windows(trim, after)
    assert len(after) == mlogic.COARSE_WINDOWS and not trim.coarse
    trim.windows = mlogic.CALIBRATION_WINDOWS
    assert mb.calibration_windows(trim, after)


def test_calibrated_step_is_the_mean_of_the_fine_windows():
    coarse = [200] * mlogic.COARSE_WINDOWS
    fine = [90, 100] * ((mlogic.CALIBRATION_WINDOWS - mlogic.COARSE_WINDOWS) // 2)
    assert mb.calibrated_step(coarse + fine) == 95
    assert mb.calibrated_step(coarse + fine[::-1]) == 95
    assert mb.calibrated_step(coarse + [97] + fine[1:]) == (sum(fine[1:]) + 97) >> 4
    with pytest.raises(ValueError):
        mb.calibrated_step(coarse + fine[:-1])
