import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import efm  # noqa: E402
from model.loop_model import efm_divide  # noqa: E402
from tests.bench_files import bench_rows, icarus_image  # noqa: E402

LATENCY = 5
CYCLES = 600
HOLD = 3
ACROSS = (7163, 7198)
INSIDE = (7063, 7098)
RATIOS = [8, 9, 10, 13, 14, 16]


def alternating(words, band=12, range_=0, cycles=CYCLES, hold=HOLD):
    return [(band, range_, words[(n // hold) % 2]) for n in range(cycles)]


def stepping(cycles=CYCLES, seed=5):
    """Band, range and whole part changed on every take, the fraction kept near a whole code."""
    rng = np.random.default_rng(seed)
    entries = []
    for _ in range(cycles):
        whole = int(rng.integers(6, 58))
        frac = int(rng.choice([0, 3, 128, 250, 255]))
        entries.append((int(rng.integers(0, 16)), int(rng.integers(0, 4)), whole * 256 + frac))
    return entries


def parse_edges(text):
    rows = bench_rows(text, "edge", 9)
    if len(rows) < 2 * LATENCY:
        raise ValueError("testbench output is incomplete")
    return np.array(rows, dtype=np.int64)


def model_path(rows):
    """Band, range and fine on every efm_clk edge, with the integer part applied on the edge
    at which the modulator's output first carries its fraction, as the model's code path does.

    Row k is the state after edge k: the take that edge k + 1 acts on, the sources, frac,
    dither, band, range and fine.
    """
    take, band_source, range_source, word_source, frac = rows[:, :5].T
    sampled = np.concatenate(([0], frac[:-1]))
    dither = efm.product_dither(sampled)
    band = np.zeros(len(rows), dtype=np.int64)
    range_ = np.zeros(len(rows), dtype=np.int64)
    fine = np.full(len(rows), 32, dtype=np.int64)
    whole = np.full(len(rows), 32, dtype=np.int64)
    word = np.full(len(rows), 32 * 256, dtype=np.int64)
    for edge in range(1, len(rows)):
        if take[edge - 1]:
            applied = edge + LATENCY
            if applied < len(rows):
                band[applied:] = band_source[edge - 1]
                range_[applied:] = range_source[edge - 1]
                whole[applied:] = word_source[edge - 1] >> 8
                word[applied:] = word_source[edge - 1]
    for edge in range(1, len(rows)):
        fine[edge] = min(max(whole[edge] + dither[edge - 1], 0), 63)
    return band, range_, fine, word, dither


def fine_swing(rows, settle=200):
    """Span of the running sum of fine less the word that its dither carries, in fine codes."""
    _, _, _, word, _ = model_path(rows)
    error = rows[settle:, 8] - word[settle:] / 256
    total = np.cumsum(error)
    return float(total.max() - total.min())


@pytest.fixture(scope="module")
def crossing(tmp_path_factory):
    folder, image = icarus_image(tmp_path_factory, "tb_code_crossing",
                                 ["rtl/code_crossing.sv", "rtl/efm.sv", "tb/tb_code_crossing.sv"])

    def run(ratio, entries, offset=0.37, text=None):
        path = folder / "entries.hex"
        if text is None:
            text = "".join(f"{(band << 16) | (range_ << 14) | word:05x}\n" for band, range_, word in entries)
        path.write_text(text)
        result = subprocess.run(["vvp", "-n", str(image), f"+entries={path}", f"+cycles={len(entries)}",
                                 f"+ratio={ratio}", f"+divide={efm_divide(ratio)}", f"+offset={offset}"],
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            raise RuntimeError(f"vvp failed: {result.stdout}{result.stderr}")
        return parse_edges(result.stdout)

    return run


@pytest.mark.parametrize("ratio", RATIOS)
def test_codes_follow_model_path(crossing, ratio):
    rows = crossing(ratio, stepping())
    band, range_, fine, _, dither = model_path(rows)
    assert np.array_equal(rows[:, 5], dither), "modulator differs from the reference"
    for name, column, expected in (("band", 6, band), ("range", 7, range_), ("fine", 8, fine)):
        mismatch = np.nonzero(rows[LATENCY + 1:, column] != expected[LATENCY + 1:])[0]
        assert mismatch.size == 0, f"N = {ratio}: {name} differs from the model's path at {mismatch.size} edges"


@pytest.mark.parametrize("ratio", [8, 9, 13, 14])
def test_whole_code_crossing_swing(crossing, ratio):
    across = fine_swing(crossing(ratio, alternating(ACROSS)))
    inside = fine_swing(crossing(ratio, alternating(INSIDE)))
    assert across < 1.5 * inside, f"N = {ratio}: swing {across:.1f} across a whole code, {inside:.1f} inside"


def test_model_path_known_answer():
    # a take acting on edge 3 moves the word from 32.0 to 40.5 codes and the band from 2 to 9
    rows = np.zeros((20, 9), dtype=np.int64)
    rows[:, 1] = 2
    rows[:, 3] = 32 * 256
    rows[2, 0] = 1
    rows[2:, 1] = 9
    rows[2:, 3] = 40 * 256 + 128
    rows[3:, 4] = 128
    band, _, fine, word, dither = model_path(rows)
    assert band[7] == 0 and band[8] == 9
    assert word[7] == 32 * 256 and word[8] == 40 * 256 + 128
    assert fine[7] == 32 + dither[6] and fine[8] == 40 + dither[7]
    assert np.all(dither[:7] == 0) and dither[7:].sum() > 0


def test_swing_known_answer():
    # fine one code off the word for 10 edges after settling, either way, reads a swing of 10
    rows = np.zeros((400, 9), dtype=np.int64)
    rows[:, 8] = 32
    rows[250:260, 8] = 33
    assert fine_swing(rows) == pytest.approx(10.0)
    rows[250:260, 8] = 31
    assert fine_swing(rows) == pytest.approx(10.0)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse_edges("edge 0 1 2\ndone\n")
    with pytest.raises(ValueError):
        parse_edges("edge 0 1 2 3 4 5 6 7 x\n" * 20 + "done\n")
    with pytest.raises(ValueError):
        parse_edges("edge 0 1 2 3 4 5 6 7 8\n" * 20)


def test_missing_entries_fail(crossing):
    with pytest.raises(RuntimeError):
        crossing(8, [])
    with pytest.raises(RuntimeError):
        crossing(8, [(0, 0, 0)] * 20, text="0a000\n" * 10 + "0a0zz\n" * 10)
