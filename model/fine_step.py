"""Response of the DCO's frequency to a step of the fine code, from the fine step bench."""

import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure, phase_model
from model.spice_run import SimulationError, children_cpu_s, kit_cells, ngspice_together, read_columns

DECK = Path(__file__).resolve().parent.parent / "benches" / "fine_step.sp"
CODES = 8
EDGE_S = 300e-9
AFTER_S = 2.0e-6
FIRST_S = 25e-9
AVERAGE = 8
BEFORE_S = 100e-9
SETTLED_S = 300e-9
STEPS_A_CYCLE = 20
CODE_LINE = re.compile(r"(?m)^\.param range_code=\S+ band_code=\S+ fine_code=\S+ step_codes=\S+$")
TIME_LINE = re.compile(r"(?m)^\.param tedge=\S+ tafter=\S+ tslew=\S+$")
STEP_LINE = re.compile(r"(?m)^\.param tstep=\S+$")


@dataclass(frozen=True)
class Step:
    """One code edge: the frequency before it, the settled change and the largest gap of an eight-period mean."""
    before_hz: float
    change_hz: float
    gap: float
    gap_at_s: float
    times_s: np.ndarray
    frequencies_hz: np.ndarray


def deck_text(template, includes, code, codes, frequency_hz):
    """The bench deck with the corner's includes, the code before the edge, the step and a time step of
    STEPS_A_CYCLE a period."""
    range_trim, band, fine = code
    if not 0 <= fine + codes <= 63 or codes == 0:
        raise ValueError(f"fine {fine} and a step of {codes} leave the fine range or do not step")
    if not frequency_hz > 0:
        raise ValueError("the frequency estimate must be positive")
    lines = ((CODE_LINE, f".param range_code={range_trim} band_code={band} fine_code={fine} step_codes={codes}"),
             (TIME_LINE, f".param tedge={EDGE_S:.4g} tafter={AFTER_S + 10e-9:.4g} tslew=50p"),
             (STEP_LINE, f".param tstep={1 / (frequency_hz * STEPS_A_CYCLE):.4g}"))
    for pattern, line in lines:
        template, count = pattern.subn(line, template)
        if count != 1:
            raise SimulationError(f"the fine step deck has {count} lines of {pattern.pattern}")
    title, rest = template.split("\n", 1)
    return f"{title}\n{includes}{rest}"


def run(corner, code, frequency_hz, codes=CODES):
    """Rising edges of the DCO's output osc for the step up from the code and for the step back from
    code + codes, each run from its own operating point in an ngspice process of its own, both at once.

    osc is read rather than clk, because the level shifter's fast edge falls between two time points and
    reads about ten times the spread of osc in eight-period means at the same time step.
    """
    template = DECK.read_text()
    decks = {}
    for name, start, step in (("up", code, codes), ("back", (*code[:2], code[2] + codes), -codes)):
        deck = corner.folder / f"fine_step_{name}.sp"
        text = deck_text(template, corner.includes(), start, step, frequency_hz)
        deck.write_text(text.replace("wrdata fine_step.txt", f"wrdata fine_step_{name}.txt"))
        (corner.folder / f"fine_step_{name}.txt").unlink(missing_ok=True)
        decks[name] = deck
    ngspice_together(list(decks.values()))
    edges = {}
    for name in decks:
        waves = read_columns(corner.folder / f"fine_step_{name}.txt", ["osc"])
        swing = waves["osc"][waves["time"] > EDGE_S / 2]
        edges[name] = measure.crossings(waves["time"], waves["osc"], 0.5 * (swing.max() + swing.min()))
    return edges


def sliding_means(edges, average=AVERAGE):
    """Start, end and frequency of every run of `average` periods, one starting at each edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < average + 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"need more than {average} finite rising times in order")
    starts, ends = edges[:-average], edges[average:]
    return starts, ends, average / (ends - starts)


def window_frequency(edges, start, stop):
    """Mean frequency of the whole periods between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"fewer than two periods between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def step_response(edges, edge_s, rising, first_s=FIRST_S, last_s=AFTER_S, average=AVERAGE):
    """The step at edge_s: its settled change (the last SETTLED_S before edge_s + last_s against the
    BEFORE_S before edge_s) and the largest gap of an eight-period mean lying within first_s to last_s
    after the edge from the settled frequency, as a share of the change. The change must have the sign
    of the code step."""
    edges = np.asarray(edges, dtype=float)
    starts, ends, frequencies = sliding_means(edges, average)
    if edges[0] > edge_s - BEFORE_S or edges[-1] < edge_s + last_s:
        raise ValueError(f"the edges span {edges[0] * 1e9:.0f} to {edges[-1] * 1e9:.0f} ns, not the step at "
                         f"{edge_s * 1e9:.0f} ns with {BEFORE_S * 1e9:.0f} ns before and {last_s * 1e9:.0f} ns after")
    before = window_frequency(edges, edge_s - BEFORE_S, edge_s)
    settled = window_frequency(edges, edge_s + last_s - SETTLED_S, edge_s + last_s)
    change = settled - before
    if not abs(change) > 1e-4 * before:
        raise ValueError(f"the step changes the frequency by {change / 1e3:.1f} kHz only")
    if (change > 0) != rising:
        raise ValueError(f"the frequency moves {'down' if change < 0 else 'up'} on a step {'up' if rising else 'down'}")
    inside = (starts >= edge_s + first_s) & (ends <= edge_s + last_s)
    if not np.any(inside):
        raise ValueError("no eight-period mean lies within the window")
    gaps = np.abs(frequencies[inside] - settled) / abs(change)
    worst = int(np.argmax(gaps))
    middles = 0.5 * (starts + ends)
    return Step(before, change, float(gaps[worst]), float(middles[inside][worst] - edge_s), middles, frequencies)


def responses(edges, edge_s=EDGE_S):
    """The up and the back step of the bench."""
    if set(edges) != {"up", "back"}:
        raise ValueError(f"the fine step bench gives {sorted(edges)}, not up and back")
    return {name: step_response(edges[name], edge_s, name == "up") for name in ("up", "back")}


def worst(steps):
    """Name and Step of the largest gap, the first name on a tie."""
    if not steps:
        raise ValueError("no steps")
    name = max(sorted(steps), key=lambda key: steps[key].gap)
    return name, steps[name]


def fitted_response(edges, edge_s=EDGE_S):
    """The model's StepResponse fitted to the up and the back step, the one whose share at once lies
    farther from a whole step."""
    fits = []
    for name, measured in responses(edges, edge_s).items():
        times, frequencies = phase_model.step_curve(edges[name])
        fits.append(phase_model.fit_step_response(times, frequencies, edge_s, before_hz=measured.before_hz,
                                                  after_hz=measured.before_hz + measured.change_hz))
    return max(fits, key=lambda fit: abs(1.0 - fit.share))


def start_code(dac_hz, target_hz):
    """The code whose dithered mean reaches target_hz on a DAC curve of 64 rising frequencies, and the code
    the step starts from, 8 below it when it lies within 8 of the top."""
    dac = np.asarray(dac_hz, dtype=float)
    if dac.shape != (64,) or not np.all(np.isfinite(dac)) or np.any(dac <= 0) or np.any(np.diff(dac) <= 0):
        raise ValueError("the DAC curve needs 64 positive frequencies rising with the code")
    code = phase_model.solved_word(1 / dac, phase_model.dither_shares(), target_hz) >> 8
    return code, min(code, 63 - CODES)


def main():
    """The fine step bench at the corner, from the 640 MHz code of the dac bench's search and DAC curve."""
    from model import loop_bench, model_bench

    began = time.monotonic()
    corner = loop_bench.Corner.from_environment()
    kit_cells(loop_bench.KIT_CELLS, corner.folder / "kit_cells.spice")
    range_trim, band, dac, _ = model_bench.dac_blocks(corner)
    code, start = start_code(dac, 16 * model_bench.F_REF)
    edges = run(corner, (range_trim, band, start), dac[start])
    steps = {name: np.asarray(values) for name, values in edges.items()}
    found = responses(steps)
    name, step = worst(found)
    response = fitted_response(steps)
    report = [f"corner {corner.name}: range {range_trim}, band {band}, 640 MHz code {code}, step of {CODES} codes up from "
              f"fine {start} and back"]
    report += [f"{key}: change {value.change_hz / 1e6:+.3f} MHz ({value.change_hz / value.before_hz * 100:+.3f} %), largest gap "
               f"{value.gap * 100:.2f} % at {value.gap_at_s * 1e9:.0f} ns" for key, value in found.items()]
    report.append(f"worst {name}; fitted share at once {response.share:.3f}, lag {response.tau_s * 1e9:.0f} ns")
    report.append(f"cpu: {children_cpu_s() / 60:.1f} minutes of simulation, {time.monotonic() - began:.0f} s of wall time")
    (corner.folder / "fine_step_report.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), file=sys.stderr)
    print(f"fine_step_pct = {step.gap * 100:.4g}")
    print(f"fine_step_up_pct = {found['up'].gap * 100:.4g}")
    print(f"fine_step_back_pct = {found['back'].gap * 100:.4g}")
    print(f"step_share = {response.share:.4g}")
    print(f"step_tau_us = {response.tau_s * 1e6:.4g}")
