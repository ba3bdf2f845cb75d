"""Acquisition table: lock time of the logic mirror in a phase-domain loop at the reference rate.

python3 model/acquisition.py prints, for each corner gain and ratio, the worst lock time over
the noise seeds for every start (word error, phase error), and the worst entry of the table.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import logic_mirror as mirror  # noqa: E402

# fine LSB as a share of frequency, typical and the corners' ratios to it
CORNER_LSB = {"tt": 0.0023, "ss": 0.0023 * 0.84, "ff": 0.0023 * 1.08}
RATIOS = [8, 12, 16]
WORD_ERRORS = [-512, -256, 0, 256, 512]
PHASE_ERRORS_NS = [-3.8, -2.0, 0.0, 2.0, 3.8]
SEEDS = 20
DCO_JITTER_S = 2e-12
SETTLED_WORD = 30 * 256 + 97
STOP_S = 8e-6
LOCK_LIMIT_S = 4e-6
FREQUENCY_TOLERANCE = 1e-3
# efm_clk edges from the logic edge to the first fine code of the new word: three synchroniser
# edges and five of the code bank's wait
CODE_EDGES = 8
MODULUS, A = 256, 5


@dataclass
class Start:
    ratio: int
    lsb: float
    word_error: int = 0
    phase_error_s: float = 0.0
    seed: int = 1
    gentle: bool = False
    jitter_s: float = DCO_JITTER_S
    stop_s: float = STOP_S


@dataclass
class Run:
    lock_time_s: float
    held: bool
    lock_edges: list
    words: np.ndarray
    errors_s: np.ndarray
    steps: mirror.Steps


def run(start):
    """Closed loop from the divider release; lock_time_s is None when the loop has not locked by stop_s."""
    ratio = start.ratio
    f_target = ratio * mirror.F_REF
    hz_per_code = start.lsb * f_target
    steps = mirror.trimmed_steps(mirror.trim_count(hz_per_code, ratio), ratio)
    preset = SETTLED_WORD + start.word_error
    logic = mirror.LoopLogic(steps, preset, ratio)
    rng = np.random.default_rng(start.seed)
    d = mirror.efm_divide(ratio)
    t_ref = mirror.T_REF

    def frequency(code):
        return f_target + hz_per_code * (code - SETTLED_WORD / 256)

    # first div edge start.phase_error_s after ref edge 1, counted from the release at t = 0
    time = t_ref + start.phase_error_s - ratio / frequency(preset / 256)
    cycles = 0
    next_div = ratio
    jitter = 0.0
    e1 = e2 = level = 0
    applied = preset
    queue = []
    efm_edges = 0
    efm_before = 0
    div_times = []
    words, errors, lock_edges = [], [], []
    locks = []

    logic.start(gentle=start.gentle)
    edge = 0
    stop_edges = int(start.stop_s / t_ref)
    while edge <= stop_edges:
        edge_time = edge * t_ref

        # dco and modulator up to this reference edge
        while time < edge_time:
            while queue and queue[0][0] <= 0:
                applied = queue.pop(0)[1]
            frac = applied & 0xFF
            x = max((251 * frac + 128) >> 8, 1)
            v = x + A * level - 2 * e1 + e2
            level = (v + MODULUS // 2) >> 8
            e2, e1 = e1, level * MODULUS - v
            code = min(max((applied >> 8) + level, 0), 63)
            f = frequency(code)
            while cycles + d >= next_div:
                jitter += rng.normal(0, start.jitter_s) if start.jitter_s else 0.0
                div_times.append(time + (next_div - cycles) / f + jitter)
                next_div += ratio
            cycles += d
            time += d / f
            efm_edges += 1
            for item in queue:
                item[0] -= 1

        # decision taken on the previous edge, retimed and sampled on this one; the first two are
        # stale, because the divider was held in reset
        if edge >= 2:
            compare_time = (edge - 1) * t_ref
            nearest = min(div_times[-3:], key=lambda t: abs(t - compare_time))
            error = nearest - compare_time
            up = error > 0
        else:
            error = math.nan
            up = True
        errors.append(error)

        logic.step(up, efm_edges - efm_before)
        efm_before = efm_edges
        words.append(logic.word)
        locks.append(logic.lock)
        queue.append([CODE_EDGES, logic.word])
        if len(locks) > 1 and logic.lock and not locks[-2]:
            lock_edges.append(edge)
        edge += 1

    lock_time = _lock_time(locks, div_times, ratio, f_target, lock_edges)
    held = lock_time is not None and all(locks[int(round(lock_time / t_ref)):])
    return Run(lock_time_s=lock_time, held=held, lock_edges=lock_edges, words=np.array(words), errors_s=np.array(errors), steps=steps)


def _lock_time(locks, div_times, ratio, f_target, lock_edges):
    """First rise of lock after which the 32-cycle window is within the frequency tolerance."""
    div = np.array(div_times)
    for rise in lock_edges:
        if rise + mirror.WINDOW < len(div):
            measured = ratio * mirror.WINDOW / (div[rise + mirror.WINDOW] - div[rise])
            if abs(measured / f_target - 1) <= FREQUENCY_TOLERANCE:
                return rise * mirror.T_REF
    return None


def table(ratios=RATIOS, corners=CORNER_LSB, word_errors=WORD_ERRORS, phases_ns=PHASE_ERRORS_NS, seeds=SEEDS):
    """{(corner, ratio, word error, phase ns): [Run for each seed]}"""
    result = {}
    for corner in corners:
        for ratio in ratios:
            for word_error in word_errors:
                for phase in phases_ns:
                    result[(corner, ratio, word_error, phase)] = [
                        run(Start(ratio, corners[corner], word_error, phase * 1e-9, seed))
                        for seed in range(1, seeds + 1)]
    return result


def worst(runs):
    return math.inf if any(r.lock_time_s is None for r in runs) else max(r.lock_time_s for r in runs)


def losses(runs):
    return sum(1 for r in runs if r.lock_time_s is not None and not r.held)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args(argv)
    print(f"schedule: slew {mirror.SLEW_PS} ps, blind {mirror.BLIND_CYCLES}, "
          f"gears of at least {mirror.GEAR_CYCLES} cycles ending {mirror.GEAR_HOLD} after the change of sign {mirror.GEAR_CROSSINGS}, "
          f"Ki/Kp 1/{1 << (8 - mirror.GEAR_INTEGRAL_SHIFT)} in the gears and 1/{1 << mirror.STEP_FRACTION_BITS} "
          f"in tracking at the crossover rule's step, {args.seeds} seeds, DCO jitter {DCO_JITTER_S * 1e12:.0f} ps rms a period")
    results = table(seeds=args.seeds)
    overall = 0.0
    dropped = 0
    for corner in CORNER_LSB:
        for ratio in RATIOS:
            steps = mirror.trimmed_steps(mirror.trim_count(CORNER_LSB[corner] * ratio * mirror.F_REF, ratio), ratio)
            print(f"\n{corner} N = {ratio}: trim count {mirror.trim_count(CORNER_LSB[corner] * ratio * mirror.F_REF, ratio)}, "
                  f"steps {steps}")
            print("word error \\ phase ns " + " ".join(f"{phase:>6.1f}" for phase in PHASE_ERRORS_NS))
            for word_error in WORD_ERRORS:
                runs = [results[(corner, ratio, word_error, phase)] for phase in PHASE_ERRORS_NS]
                cells = [worst(r) for r in runs]
                lost = [losses(r) for r in runs]
                overall = max(overall, *cells)
                dropped += sum(lost)
                print(f"{word_error:>21} " + " ".join(("  none" if math.isinf(c) else f"{c * 1e6:6.2f}")
                                                      + (f"/{k}" if k else "  ") for c, k in zip(cells, lost)))
    verdict = "meets" if overall <= LOCK_LIMIT_S else "misses"
    total = len(results) * args.seeds
    print(f"\nworst lock time = {'none' if math.isinf(overall) else f'{overall * 1e6:.2f} us'} ({verdict} 4 us)")
    print(f"runs that lost lock again before {STOP_S * 1e6:.0f} us = {dropped} of {total}")
    return 0 if overall <= LOCK_LIMIT_S else 1


if __name__ == "__main__":
    sys.exit(main())
