"""Command bench `dco_noise`: the DCO's phase noise by path at the N = 16 code, the model's estimate."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import block_measure, loop_bench, noise, phase_model  # noqa: E402
from model.loop_model import F_REF, FRACTION_BITS  # noqa: E402
from model.model_bench import RANGE_MARGIN, RANGE_ORDER, SEARCH_CYCLES, SEARCH_DIVIDE, nearest_band  # noqa: E402
from model.spice_run import CPU_SECONDS, SimulationError, children_cpu_s, kit_cells, ngspice  # noqa: E402

RATIO = 16
CARRIER_HZ = RATIO * F_REF
OFFSETS_HZ = (1e4, 1e5, 1e6, 1e7)
SKIP_RISES = 2
CYCLES = 3


def frequencies(corner, points, estimates, name, slowest):
    """Frequency of clk at each (range, band, fine) of the tuning chain, each point from its own operating
    point; a point slower than `slowest` of its estimate shows too few rises and reads 0 Hz."""
    codes = "\n".join(f"v{pin} {pin}_source 0 0\nr{pin} {pin}_source {pin} 1k" for pin in loop_bench.CODE_PINS)
    lines = []
    for index, (point, estimate) in enumerate(zip(points, estimates)):
        alters = "\n".join(f"alter v{pin} = {corner.vdd * level}" for pin, level in loop_bench.code_levels(*point).items())
        step = 1 / (estimate * 25)
        stop = 1e-9 + (SKIP_RISES + CYCLES + 1) / (slowest * estimate)
        lines.append(f"{alters}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\nlet period_{index} = 0\n"
                     f"meas tran period_{index} trig v(clk) val={corner.vdd / 2} rise={SKIP_RISES} "
                     f"targ v(clk) val={corner.vdd / 2} rise={SKIP_RISES + CYCLES}\n"
                     f"if period_{index} > 0\n  echo \"period_{index} = $&period_{index}\" >> {name}.txt\nend\n"
                     f"destroy all")
    deck = corner.folder / f"{name}.sp"
    table = corner.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    control = f"echo search > {name}.txt\n" + "\n".join(lines)
    deck.write_text(loop_bench.TUNING_DECK.format(includes=corner.includes(), codes=codes, points=control, nodesets=""))
    ngspice(deck, deck.with_suffix(".log"))
    if not table.is_file():
        raise SimulationError(f"{deck.name} wrote no {table.name}")
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^period_(\d+) = (\S+)$", table.read_text())}
    return {point: (CYCLES / found[index] if index in found else 0.0) for index, point in enumerate(points)}


def search_count(frequency_hz):
    return math.floor(frequency_hz * SEARCH_CYCLES / F_REF / SEARCH_DIVIDE)


def stored_code(corner, report):
    """Range, band and fine code that calibration stores for N = 16, and the frequency there: the first
    range of RANGE_ORDER whose ends hold 640 MHz with the margin, the band whose count at fine 32 lies
    nearest the goal, and the code of the word solved from a quadratic through fine 0, 32 and 63 of that band."""
    for range_trim in RANGE_ORDER:
        ends = [(range_trim, 0, 63), (range_trim, 15, 0)]
        guesses = [block_measure.end_guesses()[end] for end in ends]
        measured = frequencies(corner, ends, guesses, f"dco_noise_ends{range_trim}", 0.5)
        report.append(f"range {range_trim}: band 0 fine 63 {measured[ends[0]] / 1e6:.1f} MHz, "
                      f"band 15 fine 0 {measured[ends[1]] / 1e6:.1f} MHz")
        if measured[ends[0]] >= RANGE_MARGIN * CARRIER_HZ and 0 < measured[ends[1]] <= CARRIER_HZ / RANGE_MARGIN:
            break
    else:
        raise SimulationError(f"no range setting reaches {CARRIER_HZ / 1e6:.0f} MHz with 3 % margin")

    middles = {}

    def count(band):
        point = (range_trim, band, 32)
        middles[band] = frequencies(corner, [point], [CARRIER_HZ], f"dco_noise_band{band}", 0.7)[point]
        report.append(f"range {range_trim}, band {band}, fine 32: {middles[band] / 1e6:.1f} MHz")
        return search_count(middles[band])

    band = nearest_band(count, SEARCH_CYCLES * RATIO // SEARCH_DIVIDE)
    points = [(range_trim, band, 0), (range_trim, band, 63)]
    span = frequencies(corner, points, [CARRIER_HZ * 0.95, CARRIER_HZ * 1.05], "dco_noise_span", 0.6)
    low, high = span[points[0]], span[points[1]]
    if not 0 < low < CARRIER_HZ < high or not low < middles[band] < high:
        raise SimulationError(f"band {band} of range {range_trim} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz, "
                              f"not {CARRIER_HZ / 1e6:.0f} MHz")
    periods = 1 / np.polyval(np.polyfit([0, 32, 63], [low, middles[band], high], 2), np.arange(64))
    code = phase_model.solved_word(periods, phase_model.dither_shares(), CARRIER_HZ) >> FRACTION_BITS
    report.append(f"N = 16: range {range_trim}, band {band} (fine 0, 32 and 63 at {low / 1e6:.1f}, {middles[band] / 1e6:.1f} "
                  f"and {high / 1e6:.1f} MHz), fine {code}")
    return (range_trim, band, code), 1 / periods[code]


def path_figures(paths, total):
    """Phase noise at 640 MHz by path at 1 MHz, and the shared lines and the total at 100 kHz."""
    at_1m = {path: float(noise.single_sideband_dbc(paths[path], CARRIER_HZ, [1e6])[0]) for path in noise.PATHS}
    return {
        **{f"pn_{path}_dbc": value for path, value in at_1m.items()},
        "pn_1mhz_dbc": float(noise.single_sideband_dbc(total, CARRIER_HZ, [1e6])[0]),
        "pn_shared_100k_dbc": float(noise.single_sideband_dbc(paths["shared"], CARRIER_HZ, [1e5])[0]),
        "pn_100k_dbc": float(noise.single_sideband_dbc(total, CARRIER_HZ, [1e5])[0]),
    }


def main():
    corner = loop_bench.Corner.from_environment()
    kit_cells(loop_bench.KIT_CELLS, corner.folder / "kit_cells.spice")
    report = []
    try:
        code, frequency = stored_code(corner, report)
        isf, cycle = block_measure.impulse_sensitivity(corner, code, frequency)
        samples = block_measure.ring_noise(corner, code, cycle)
        paths, total = noise.dco_noise_by_path(isf[0], samples)
        values = path_figures(paths, total)
        report.append(f"ring period {cycle['period_s'] * 1e12:.1f} ps at the code, {len(samples['phases'])} bias points")
        report.append("phase noise at 640 MHz by path (dBc/Hz at " + ", ".join(f"{f:g}" for f in OFFSETS_HZ) + " Hz): "
                      + "; ".join(f"{path} " + ", ".join(f"{value:.1f}" for value in
                                                         noise.single_sideband_dbc(spectrum, CARRIER_HZ, OFFSETS_HZ))
                                  for path, spectrum in {**paths, "total": total}.items()))
    finally:
        report += [f"cpu time of {name}: {seconds:.1f} s" for name, seconds in CPU_SECONDS.items()]
        report.append(f"cpu time of the simulations: {children_cpu_s():.1f} s")
        (corner.folder / "dco_noise_report.txt").write_text("\n".join(report) + "\n")
        print("\n".join(report), file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"dco_noise bench failed: {error}")
