"""Check of the DCO's noise estimate against a transient with a seeded noise source of known density.

Run as `python3 model/noise_check.py FOLDER`, where FOLDER is a `dac` bench run folder at tt, which holds
the corner's header, netlist, and DAC curve. Writes noise_check.json there and prints both figures.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import block_measure, measure, noise  # noqa: E402
from model.loop_bench import KIT_CELLS, Corner  # noqa: E402
from model.spice_run import SimulationError, kit_cells, ngspice, read_columns  # noqa: E402

TARGET_HZ = 640e6
INJECTIONS = {"nline": "xdco.nline", "vreg": "vreg"}
# S_y at 1 MHz that the injection is sized for, about 30 dB above the transient's own numerical noise
TARGET_SY = 1e-14
SAMPLE_S = 1e-9
SETTLE_S = 0.3e-6
STOP_S = 2.1e-6
STEPS_A_CYCLE = 50
BAND_HZ = (1e6, 10e6)
FLOOR_HZ = (50e6, 250e6)
SEGMENTS = 4
TOLERANCE_DB = 3.0
SEED = 25


# the injected source

def injection_samples(density, seed, step_s=SAMPLE_S, stop_s=STOP_S):
    """Gaussian current samples every step_s whose one-sided density below 1/(2 step_s) is `density` (A^2/Hz)."""
    if not (density > 0 and step_s > 0 and stop_s > step_s):
        raise ValueError("the density, step and stop must be positive")
    rng = np.random.default_rng(seed)
    count = int(math.ceil(stop_s / step_s)) + 1
    return np.arange(count) * step_s, rng.normal(0.0, math.sqrt(density / (2 * step_s)), count)


def pwl_text(times, values):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))


# the measured side

def fractional_frequency(edges):
    """Fractional frequency error of each period of a run of rising edges, against the run's mean period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 16 or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least 16 rising edges in order")
    periods = np.diff(edges)
    return periods.mean() / periods - 1, float(periods.mean())


def one_sided_density(values, step_s, segments=SEGMENTS):
    """Welch estimate of the one-sided density of a sequence sampled every step_s, Hann window, half overlap."""
    values = np.asarray(values, dtype=float)
    if not step_s > 0 or segments < 1:
        raise ValueError("the step and segment count must be positive")
    length = 2 * values.size // (segments + 1)
    if length < 16 or not np.all(np.isfinite(values)):
        raise ValueError("too few finite samples for the segments asked")
    window = np.hanning(length)
    scale = 2 * step_s / np.sum(window ** 2)
    spectra = []
    for start in range(0, values.size - length + 1, length // 2):
        piece = values[start:start + length]
        spectra.append(np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2 * scale)
    return np.fft.rfftfreq(length, step_s), np.mean(spectra, axis=0)


def band_mean(frequencies, density, band=BAND_HZ):
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if np.sum(inside) < 3:
        raise ValueError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    return float(np.mean(density[inside])), frequencies[inside]


def injected_fluctuation(edges, quiet_edges):
    """Fractional frequency of each period of the injected run less the quiet run's at the same time.

    Both runs start from the same operating point, and the ring and the regulator are still settling over
    the window, so the quiet run's slow glide is taken out. Returns the difference and the mean period.
    """
    y, period = fractional_frequency(edges)
    quiet, _ = fractional_frequency(quiet_edges)
    middles = 0.5 * (np.asarray(edges)[1:] + np.asarray(edges)[:-1])
    quiet_middles = 0.5 * (np.asarray(quiet_edges)[1:] + np.asarray(quiet_edges)[:-1])
    inside = (middles >= quiet_middles[0]) & (middles <= quiet_middles[-1])
    if np.sum(inside) < 0.9 * len(middles):
        raise ValueError("the quiet run does not span the injected run")
    return y[inside] - np.interp(middles[inside], quiet_middles, quiet), period


def agreement_db(measured, floor, estimated):
    """Measured density above the noiseless run's, against the estimate, in dB."""
    if not (measured > 0 and estimated > 0 and floor >= 0):
        raise ValueError("the densities must be positive")
    if not measured > 10 * floor:
        raise ValueError(f"the injected noise is only {10 * math.log10(measured / floor):.1f} dB above the numerical floor")
    return 10 * math.log10((measured - floor) / estimated)


# the estimate

def transfer_samples(corner, code, cycle, node):
    """|current into ring1's hold per ampere into the node|^2 at each phase and noise frequency, from .ac with
    the ring held as in block_measure.ring_noise."""
    phases = block_measure.noise_phases(cycle)
    grid = np.asarray(cycle["phase"], dtype=float)
    held = {name: np.interp(phases, grid, np.asarray(cycle[name], dtype=float), period=1.0)
            for name in block_measure.RING_NODES}
    extra = "\n".join(f"vhold_{name} xdco.{name} 0 dc 0" for name in block_measure.RING_NODES)
    extra += f"\niinject 0 {node} dc 0 ac 1"
    low, high = block_measure.NOISE_FREQUENCIES[0], block_measure.NOISE_FREQUENCIES[-1]
    lines = [block_measure._alters(corner, code)]
    count = len(block_measure.NOISE_FREQUENCIES)
    for index in range(len(phases)):
        alters = "\n".join(f"alter vhold_{name} dc = {held[name][index]:.5f}" for name in block_measure.RING_NODES)
        prints = "\n".join(f"let h_{index}_{k} = abs(i(vhold_ring1)[{k}])\nprint h_{index}_{k} >> transfer.txt"
                           for k in range(count))
        lines.append(f"{alters}\nac dec 1 {low:g} {high:g}\n{prints}\ndestroy all")
    deck = block_measure._deck(corner, "transfer", extra, "\n".join(lines), klu=False)
    text = block_measure._run(deck, "transfer.txt")
    values = {(int(i), int(k)): float(v) for i, k, v in re.findall(r"(?m)^h_(\d+)_(\d+)\s*=\s*(\S+)", text)}
    missing = [(i, k) for i in range(len(phases)) for k in range(count) if (i, k) not in values]
    if missing:
        raise SimulationError(f"transfer not measured at {missing[:3]}; see {deck.with_suffix('.log')}")
    return phases, np.array([[values[(i, k)] ** 2 for k in range(count)] for i in range(len(phases))])


def estimated_spectrum(sensitivity, phases, transfer, density):
    """S_y of an injected density by the bench's own weighting, as a shared path."""
    zero = np.zeros_like(transfer)
    samples = {"phases": list(phases), "frequencies": list(block_measure.NOISE_FREQUENCIES),
               "own": zero.tolist(), "shared": (transfer * density).tolist(), "vreg": zero.tolist()}
    paths, _ = noise.dco_noise_by_path(sensitivity, samples)
    return paths["shared"]


# the transient

def transient_edges(corner, code, frequency_hz, node, times=None, values=None, name="quiet"):
    extra = f"iinject 0 {node} pwl({pwl_text(times, values)})" if times is not None else ""
    step = 1 / (frequency_hz * STEPS_A_CYCLE)
    control = (f"{block_measure._alters(corner, code)}\ntran {step:.4g} {STOP_S:.4g} 0 {step:.4g}\n"
               f"wrdata {name}.dat v(osc)")
    deck = block_measure._deck(corner, name, extra, control)
    (corner.folder / f"{name}.dat").unlink(missing_ok=True)
    ngspice(deck, deck.with_suffix(".log"))
    waves = read_columns(corner.folder / f"{name}.dat", ["osc"])
    level = float(np.median(waves["osc"][waves["time"] > SETTLE_S]))
    edges = measure.crossings(waves["time"], waves["osc"], level)
    return edges[edges > SETTLE_S]


def code_at(folder):
    text = "".join(path.read_text(errors="replace") for path in (folder / "command.log", folder / "run.log") if path.is_file())
    found = dict(re.findall(r"(?m)^(dac_range|dac_band)\s*=\s*(\d+)", text))
    table = np.loadtxt(folder / "dac_curve.txt", ndmin=2)
    if set(found) != {"dac_range", "dac_band"} or table.shape != (64, 3):
        raise SimulationError(f"{folder} holds no dac bench result")
    fine = int(np.argmin(np.abs(table[:, 2] - TARGET_HZ)))
    return (int(found["dac_range"]), int(found["dac_band"]), fine), float(table[fine, 2])


def main(folder):
    folder = Path(folder).resolve()
    corner = Corner("tt", 1.8, folder, folder / "header.spice", folder / "cells.spice")
    kit_cells(KIT_CELLS, folder / "kit_cells.spice")
    code, frequency = code_at(folder)
    isf, cycle = block_measure.impulse_sensitivity(corner, code, frequency)

    # the quiet run's numerical noise is white in y, so its level well above the glide is the floor
    quiet = transient_edges(corner, code, frequency, None)
    y, period = fractional_frequency(quiet)
    f, density = one_sided_density(y, period)
    floor, _ = band_mean(f, density, FLOOR_HZ)

    result = {"code": code, "frequency_hz": frequency, "floor_sy": floor, "band_hz": BAND_HZ, "floor_band_hz": FLOOR_HZ}
    for index, (name, node) in enumerate(INJECTIONS.items()):
        phases, transfer = transfer_samples(corner, code, cycle, node)
        unit = estimated_spectrum(isf[0], phases, transfer, 1.0)
        injected = TARGET_SY / float(unit.density([1e6])[0])
        estimate = unit.scaled(injected)
        times, values = injection_samples(injected, SEED + index)
        edges = transient_edges(corner, code, frequency, node, times, values, name=f"inject_{name}")
        y, period = injected_fluctuation(edges, quiet)
        f, density = one_sided_density(y, period)
        measured, bins = band_mean(f, density)
        estimated = float(np.mean(estimate.density(bins)))
        difference = agreement_db(measured, floor, estimated)
        result[name] = {"density_a2_hz": injected, "measured_sy": measured, "estimated_sy": estimated,
                        "difference_db": difference, "met": abs(difference) <= TOLERANCE_DB}
    (folder / "noise_check.json").write_text(json.dumps(result, indent=1))
    for name in INJECTIONS:
        entry = result[name]
        print(f"{name}: injected {math.sqrt(entry['density_a2_hz']) * 1e12:.3g} pA/sqrt(Hz), S_y from "
              f"{BAND_HZ[0] / 1e6:g} to {BAND_HZ[1] / 1e6:g} MHz measured {entry['measured_sy']:.3e} /Hz "
              f"(floor {floor:.2e}), estimated {entry['estimated_sy']:.3e} /Hz", file=sys.stderr)
        print(f"noise_check_{name}_measured_sy = {entry['measured_sy'] - floor:.4e}")
        print(f"noise_check_{name}_estimated_sy = {entry['estimated_sy']:.4e}")
        print(f"noise_check_{name}_db = {entry['difference_db']:.2f}")
    failed = [name for name in INJECTIONS if not result[name]["met"]]
    if failed:
        sys.exit(f"noise check: the estimate is off by more than {TOLERANCE_DB} dB for {', '.join(failed)}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 model/noise_check.py DAC_RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (SimulationError, ValueError) as error:
        sys.exit(f"noise check failed: {error}")
