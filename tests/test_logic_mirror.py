import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic_mirror as mirror  # noqa: E402
from tests.bench_files import bench_rows  # noqa: E402

EDGES = 700

# the trim windows of tb/tb_loop_core.sv
BENCH_TRIM = {0: mirror.TrimMode(amplitude=mirror.TRACK_TRIM.amplitude, window=64, shift=mirror.TRACK_TRIM.shift),
              1: mirror.TrimMode(amplitude=mirror.CALIBRATION_TRIM.amplitude, window=32, shift=mirror.CALIBRATION_TRIM.shift)}


def header(ratio, trim, word, calibrating=0, start=0, coarse=0):
    return f"{ratio} {trim} {word} {calibrating} {start} {coarse}\n"


def bench_logic(ratio, trim, word, calibrating=0, start=0, coarse=0):
    logic = mirror.LoopLogic(mirror.trimmed_steps(trim, ratio), word, ratio, trim_step=start, trim_mode=BENCH_TRIM[calibrating])
    logic.trim.coarse = bool(coarse)
    return logic


def stimulus(seed, ratio, trim, word, calibrating=0, trim_start=0):
    """Decisions in runs and random stretches, efm counts near the target, starts and gentle starts."""
    rng = np.random.default_rng(seed)
    d = mirror.efm_divide(ratio)
    lines = []
    edge = 0
    starts = {3: 0, 260: 1, 420: 0}
    fast = 0.1 if seed % 3 == 2 else 0.0
    phase = 0.0
    while edge < EDGES:
        length = int(rng.integers(1, 40))
        if rng.random() < 0.4:
            ups = np.full(length, rng.random() < 0.5)
        else:
            ups = rng.random(length) < rng.uniform(0.3, 0.7)
        for up in ups[:EDGES - edge]:
            phase += ratio * (1 + fast) / d
            count = int(phase)
            phase -= count
            start = edge in starts
            lines.append(f"{int(up)} {count} {int(start)} {starts.get(edge, 0)}")
            edge += 1
    return header(ratio, trim, word, calibrating, trim_start) + "\n".join(lines) + "\n", lines


def mirror_run(lines, ratio, trim, word, calibrating=0, trim_start=0, coarse=0):
    logic = bench_logic(ratio, trim, word, calibrating, trim_start, coarse)
    out = []
    for line in lines:
        up, count, start, gentle = (int(value) for value in line.split())
        if start:
            logic.start(gentle=bool(gentle))
        logic.step(up, count)
        out.append((logic.word, int(logic.lock), int(logic.tracking), logic.trim.step))
    return out


def parse(text, kind, fields):
    rows = [tuple(row) for row in bench_rows(text, kind, fields)]
    if not rows:
        raise ValueError("testbench output is incomplete")
    return rows


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    folder = tmp_path_factory.mktemp("loop_core")
    image = folder / "tb_loop_core.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb/tb_loop_core.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_loop_core", "-o", str(image), *sources],
                   check=True, capture_output=True, text=True)

    def run(*arguments):
        result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise RuntimeError(f"vvp failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
        return result.stdout

    run.folder = folder
    return run


CASES = [(1, 16, 38, 30 * 256 + 97, 0, 0), (2, 8, 19, 20 * 256 + 3, 1, 0), (3, 12, 27, 40 * 256 + 200, 0, 100),
         (4, 13, 34, 3 * 256, 1, 300), (5, 16, 32, 59 * 256 + 255, 0, 0), (6, 10, 23, 32 * 256, 1, 50)]


@pytest.mark.parametrize("seed, ratio, trim, word, calibrating, start", CASES)
def test_rtl_matches_mirror(testbench, seed, ratio, trim, word, calibrating, start):
    text, lines = stimulus(seed, ratio, trim, word, calibrating, start)
    path = testbench.folder / f"stimulus_{seed}.txt"
    path.write_text(text)
    rtl = parse(testbench(f"+stimulus={path}"), "edge", 5)
    expected = mirror_run(lines, ratio, trim, word, calibrating, start)
    assert len(rtl) == len(expected)
    for (edge, *got), want in zip(rtl, expected):
        assert tuple(got) == want, f"edge {edge}: RTL word, lock, tracking, trim step {tuple(got)}, mirror {want}"


def test_cases_reach_every_phase():
    # the stimuli must take the core through slew, gears, tracking, lock and a loss of lock
    seen = set()
    for seed, ratio, trim, word, calibrating, start in CASES:
        _, lines = stimulus(seed, ratio, trim, word, calibrating, start)
        logic = bench_logic(ratio, trim, word, calibrating, start)
        was_locked = False
        for line in lines:
            up, count, start, gentle = (int(value) for value in line.split())
            if start:
                logic.start(gentle=bool(gentle))
            logic.step(up, count)
            seen.add(logic.phase)
            if logic.lock:
                seen.add("lock")
            if was_locked and not logic.lock:
                seen.add("lost")
            was_locked = logic.lock
    assert {mirror.SLEW, mirror.GEAR, mirror.TRACK, "lock", "lost"} <= seen


def test_step_table_matches_trimmed_steps(testbench):
    rows = parse(testbench("+table"), "steps", 5)
    assert len(rows) == 9 * 81
    for ratio, count, slew, gentle, track in rows:
        steps = mirror.trimmed_steps(count, ratio)
        assert (slew, gentle, track) == (steps.slew, steps.gentle, steps.track), (ratio, count)


def test_parse_rejects_garbled_and_short_output():
    with pytest.raises(ValueError):
        parse("edge 1 2 3 4\ndone\n", "edge", 5)
    with pytest.raises(ValueError):
        parse("edge 1 2 3 4 5\n", "edge", 5)


def second_bad_window_lines(ratio=16, trim=38, word=30 * 256):
    """Decisions that lock, then one window of ups, a balanced window, and two bad windows in a row."""
    logic = mirror.LoopLogic(mirror.trimmed_steps(trim, ratio), word, ratio)
    d = mirror.efm_divide(ratio)
    phase = 0.0
    lines = []

    def edge(up, start=False):
        nonlocal phase
        phase += ratio / d
        count = int(phase)
        phase -= count
        if start:
            logic.start()
        logic.step(up, count)
        lines.append(f"{int(up)} {count} {int(start)} 0")

    edge(True, start=True)
    while not logic.lock:
        edge(len(lines) % 2 == 0)
    while logic.cycle != 0:
        edge(logic.cycle % 2 == 0)
    marks = {"locked": len(lines)}
    for _ in range(mirror.WINDOW):
        edge(True)
    marks["one bad"] = len(lines)
    for k in range(mirror.WINDOW):
        edge(k % 2 == 0)
    for _ in range(mirror.WINDOW):
        edge(True)
    for _ in range(mirror.WINDOW - 1):
        edge(False)
    marks["second bad"] = len(lines)
    edge(False)
    for k in range(8):
        edge(k % 2 == 0)
    return lines, marks


def test_lock_clears_on_the_second_bad_window_only(testbench):
    ratio, trim, word = 16, 38, 30 * 256
    lines, marks = second_bad_window_lines(ratio, trim, word)
    expected = mirror_run(lines, ratio, trim, word)
    locks = [lock for _, lock, _, _ in expected]
    assert locks[marks["locked"] - 1] == 1
    assert all(locks[marks["locked"]:marks["second bad"]])
    assert locks[marks["second bad"]] == 0

    path = testbench.folder / "stimulus_second_bad.txt"
    path.write_text(header(ratio, trim, word) + "\n".join(lines) + "\n")
    rtl = parse(testbench(f"+stimulus={path}"), "edge", 5)
    assert [tuple(got) for _, *got in rtl] == expected


def locked_then(windows, ratio=16, trim=38, word=30 * 256):
    """Balanced decisions that lock, then one window for each (ups, extra efm counts) of windows."""
    logic = mirror.LoopLogic(mirror.trimmed_steps(trim, ratio), word, ratio)
    d = mirror.efm_divide(ratio)
    phase = 0.0
    lines = []
    phases = []

    def edge(up, extra=0, start=False):
        nonlocal phase
        phase += ratio / d
        count = int(phase) + extra
        phase -= int(phase)
        if start:
            logic.start()
        logic.step(up, count)
        lines.append(f"{int(up)} {count} {int(start)} 0")
        phases.append((logic.phase, logic.kp, logic.lock, logic.integral))

    edge(True, start=True)
    while not logic.lock:
        edge(len(lines) % 2 == 0)
    while logic.cycle != 0:
        edge(logic.cycle % 2 == 0)
    ends = []
    for ups, extra in windows:
        for k in range(mirror.WINDOW):
            edge(k < ups if ups in (0, mirror.WINDOW) else k % 2 == 0, extra if k == mirror.WINDOW // 2 else 0)
        ends.append(len(lines) - 1)
    return lines, phases, ends, logic.steps


@pytest.mark.parametrize("extra, cleared", [(2, False), (3, True), (-2, False), (-3, True)])
def test_frequency_miss_clears_lock_and_holds_a_window(extra, cleared):
    # 16 N counts a window at N = 12: two counts off hold the flag, three clear it at once
    _, phases, ends, steps = locked_then([(16, extra), (16, 0), (16, 0)], ratio=12, trim=27)
    phase, kp, lock, integral = phases[ends[0]]
    assert lock == (not cleared)
    if cleared:
        assert phase == mirror.HOLD
        assert phases[ends[1] - 1][0] == mirror.HOLD
        assert phases[ends[1]][:2] == (mirror.BLIND, steps.slew)


@pytest.mark.parametrize("extra", [3, -4])
def test_held_window_moves_the_word_by_its_count_error(extra):
    # extra counts of efm_clk at /2 over 32 cycles at N = 12 are 2 extra / 384 of frequency, and a
    # code of trim count 27 is 27 / (1024 * 12): 8192 * 2 * extra / 27 word units, against the sign
    _, phases, ends, steps = locked_then([(16, 3), (16, extra), (16, 0)], ratio=12, trim=27)
    before, after = phases[ends[1] - 1][3], phases[ends[1]][3]
    assert steps.count == 27
    assert phases[ends[0]][3] == phases[ends[0] - 1][3]
    assert (after - before) / 256 == pytest.approx(-8192 * 2 * extra / 27, abs=1.0)


def test_up_count_miss_restarts_the_gentle_gear():
    _, phases, ends, steps = locked_then([(32, 0), (32, 0)])
    assert phases[ends[0]][2]
    phase, kp, lock, _ = phases[ends[1]]
    assert (phase, kp, lock) == (mirror.GEAR, steps.gentle, False)
    assert steps.gentle < steps.slew


@pytest.mark.parametrize("windows", [[(16, 3), (16, 0), (16, 0)], [(32, 0), (32, 0), (16, 0)], [(0, -3), (16, -5), (16, 0)],
                                     [(16, 40), (16, 40), (16, 0)]])
def test_lock_rules_match_the_rtl(testbench, windows):
    ratio, trim, word = 16, 38, 30 * 256
    lines, _, _, _ = locked_then(windows, ratio, trim, word)
    for k in range(8):
        lines.append(f"{k % 2} 5 0 0")
    expected = mirror_run(lines, ratio, trim, word)
    path = testbench.folder / ("stimulus_rules_" + "_".join(f"{ups}_{extra}" for ups, extra in windows) + ".txt")
    path.write_text(header(ratio, trim, word) + "\n".join(lines) + "\n")
    rtl = parse(testbench(f"+stimulus={path}"), "edge", 5)
    assert [tuple(got) for _, *got in rtl] == expected


def trim_lines(calibrating, coarse=0, ratio=16, trim=38, word=30 * 256):
    """Balanced decisions that lock, then decisions that follow the sequence four edges back, then random ones."""
    logic = bench_logic(ratio, trim, word, calibrating, coarse=coarse)
    rng = np.random.default_rng(7)
    d = mirror.efm_divide(ratio)
    phase = 0.0
    lines, steps = [], []

    def edge(up, start=False):
        nonlocal phase
        phase += ratio / d
        count = int(phase)
        phase -= count
        if start:
            logic.start()
        logic.step(up, count)
        lines.append(f"{int(up)} {count} {int(start)} 0")
        steps.append(logic.trim.step)

    edge(True, start=True)
    while not logic.lock:
        edge(len(lines) % 2 == 0)
    locked = len(lines)
    # a bit of +amplitude speeds the DCO, so a detector that sees it answers down: a high loop gain
    for _ in range(5 * BENCH_TRIM[calibrating].window):
        edge(not (logic.trim.history >> 3) & 1)
    followed = len(lines)
    for _ in range(5 * BENCH_TRIM[calibrating].window):
        edge(bool(rng.random() < 0.5))
    return lines, steps, locked, followed


@pytest.mark.parametrize("calibrating, coarse", [(0, 0), (1, 0), (1, 1)])
def test_trim_steps_both_ways_as_the_rtl(testbench, calibrating, coarse):
    ratio, trim, word = 16, 38, 30 * 256
    lines, steps, locked, followed = trim_lines(calibrating, coarse, ratio, trim, word)
    rule = mirror.trimmed_steps(trim, ratio).track << mirror.STEP_FRACTION_BITS
    assert steps[locked] == rule
    assert steps[followed - 1] < rule
    assert steps[-1] > steps[followed - 1]
    # four or five windows of 1/8 steps take the step below 0.65 of the rule, of 1/16 or 1/32 not
    assert (steps[followed - 1] < 0.65 * rule) == bool(coarse)
    expected = mirror_run(lines, ratio, trim, word, calibrating, coarse=coarse)
    path = testbench.folder / f"stimulus_trim_{calibrating}_{coarse}.txt"
    path.write_text(header(ratio, trim, word, calibrating, coarse=coarse) + "\n".join(lines) + "\n")
    rtl = parse(testbench(f"+stimulus={path}"), "edge", 5)
    assert [tuple(got) for _, *got in rtl] == expected


def test_trim_threshold_is_the_loop_gain_over_a_window():
    # the loop gain a cycle over 4 lags, amplitude 4 and 4096 cycles, and over amplitude 1 and 2**18 cycles
    gain = mirror.LOOP_GAIN / 2 ** mirror.LOOP_GAIN_BITS
    assert mirror.CALIBRATION_TRIM.threshold == int(gain * 4 * 4 * 4096)
    assert mirror.TRACK_TRIM.threshold == int(gain * 4 * 1 * (1 << 18))


def test_trim_holds_its_step_within_half_and_twice_the_rule():
    trim = mirror.GainTrim(6, start=2000)
    assert trim.step == 6 << 5
    trim = mirror.GainTrim(6, start=1)
    assert trim.step == 6 << 3
    trim = mirror.GainTrim(6)
    assert (trim.step, trim.kp, trim.integral) == (96, 6, 96)
