import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import efm  # noqa: E402
from tests.bench_files import bench_rows, icarus_image  # noqa: E402

CYCLES = 600
CONSTANT_WORDS = [0, 1, 2, 5, 64, 65, 127, 128, 129, 200, 250, 254, 255]


def word_cases():
    rng = np.random.default_rng(11)
    cases = [np.full(CYCLES, word) for word in CONSTANT_WORDS]
    cases.append(np.repeat(rng.integers(0, 256, CYCLES // 6 + 1), 6)[:CYCLES])
    cases.append(rng.integers(0, 256, CYCLES))
    cases.append(np.resize([0, 255], CYCLES))
    return cases


def parse_dither(text, cases, cycles):
    dither = np.full((cases, cycles), 99, dtype=np.int64)
    for case, cycle, value in bench_rows(text, "dither", 3):
        dither[case, cycle] = value
    if (dither == 99).any():
        raise ValueError("testbench output is incomplete")
    return dither


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder, image = icarus_image(tmp_path_factory, "tb_efm", ["rtl/efm.sv", "tb/tb_efm.sv"])

    def run(cases):
        words = folder / "words.hex"
        words.write_text("".join(f"{int(word):02x}\n" for case in cases for word in case))
        result = subprocess.run(["vvp", "-n", str(image), f"+words={words}",
                                 f"+cases={len(cases)}", f"+cycles={len(cases[0])}"],
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            raise RuntimeError(f"vvp failed: {result.stdout}{result.stderr}")
        return parse_dither(result.stdout, len(cases), len(cases[0]))

    run.image = image
    return run


def test_rtl_matches_reference(simulator):
    cases = word_cases()
    dither = simulator(cases)
    for case, words in enumerate(cases):
        expected = efm.product_dither(words)
        mismatch = np.nonzero(dither[case] != expected)[0]
        assert mismatch.size == 0, f"case {case} differs first at cycle {mismatch[:1]}"


def test_rtl_output_range_and_mean(simulator):
    dither = simulator([np.full(CYCLES, 255), np.full(CYCLES, 64)])
    assert dither.min() >= -1 and dither.max() <= 2
    assert dither[0, 3:].mean() == pytest.approx(255 / 256, abs=0.01)
    assert dither[1, 3:].mean() == pytest.approx(64 / 256, abs=0.01)


def test_comparison_sees_a_wrong_word_or_latency(simulator):
    dither = simulator([np.full(CYCLES, 64)])[0]
    assert not np.array_equal(dither, efm.product_dither(np.full(CYCLES, 70)))
    assert not np.array_equal(dither[1:], efm.product_dither(np.full(CYCLES, 64))[:-1])


def test_missing_word_file_fails(simulator, tmp_path):
    result = subprocess.run(["vvp", "-n", str(simulator.image), f"+words={tmp_path / 'none.hex'}",
                             "+cases=1", "+cycles=4"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    with pytest.raises(ValueError):
        parse_dither(result.stdout, 1, 4)


def test_garbled_output_rejected():
    with pytest.raises(ValueError):
        parse_dither("dither 0 0 x\ndone\n", 1, 1)
    with pytest.raises(ValueError):
        parse_dither("dither 0 0 1\n", 1, 2)
