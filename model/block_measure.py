import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import bbpd_post, logic_search, loop_bench, measure
from model.spice_run import SimulationError, kit_cells, ngspice, read_columns, read_raw

RING_NODES = ("ring1", "ring2", "ring3")
# nmos starver nodes in the DAC's operating points, above the starvers' saturation voltage at every corner
STARVER_HOLD_V = 0.35


def tuning_deck(corner, codes, points, nodesets):
    """The chain's deck of loop_bench at the corner."""
    return loop_bench.TUNING_DECK.format(includes=corner.includes(), codes=codes, points=points, nodesets=nodesets)


def _deck(corner, name, extra, control, klu=True):
    codes = "\n".join(f"v{pin} {pin}_source 0 0\nr{pin} {pin}_source {pin} 1k" for pin in loop_bench.CODE_PINS)
    path = corner.folder / f"{name}.sp"
    text = tuning_deck(corner, codes + "\n" + extra, control, "")
    if not klu:
        # ngspice aborts .noise under KLU, so this deck keeps the sparse solver
        text = text.replace(".options method=trap klu", ".options method=trap")
        if "klu" in text:
            raise SimulationError(f"{name}.sp still selects KLU")
    path.write_text(text)
    return path


def _run(deck, values):
    """Run a deck that prints its values to a file of its own, since ngspice's notes can split a line of its log."""
    path = deck.parent / values
    path.unlink(missing_ok=True)
    ngspice(deck, deck.with_suffix(".log"))
    # a print of a missing vector leaves the file empty and ngspice's log silent
    if not path.is_file() or not path.read_text().strip():
        raise SimulationError(f"{deck.name} wrote no {values}; see {deck.with_suffix('.log')}")
    return path.read_text()


def _alters(corner, code):
    return "\n".join(f"alter v{pin} = {corner.vdd * level}" for pin, level in loop_bench.code_levels(*code).items())


# frequencies at static codes

def frequencies(corner, points, estimates, name, cycles=3, skip=2, steps_a_cycle=25, slowest=0.8, temperature=None):
    """Frequency of clk at each (range, band, fine), each point from its own transient sized by its estimate.

    The window starts at rise `skip` after the ring is released and spans `cycles` periods. A point
    slower than `slowest` of its estimate shows too few rises and fails the bench. A temperature, when
    given, holds for every point.
    """
    setting = "" if temperature is None else f"option temp={temperature}\n"
    steps = []
    for index, (point, estimate) in enumerate(zip(points, estimates)):
        step = 1 / (estimate * steps_a_cycle)
        stop = 1e-9 + (skip + cycles + 1) / (slowest * estimate)
        steps.append(f"{setting}{_alters(corner, point)}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                     f"meas tran period_{index} trig v(clk) val={corner.vdd / 2} rise={skip} "
                     f"targ v(clk) val={corner.vdd / 2} rise={skip + cycles}\n"
                     f"print period_{index} >> {name}.txt\ndestroy all")
    deck = _deck(corner, name, "", "\n".join(steps))
    text = _run(deck, f"{name}.txt")
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^period_(\d+)\s*=\s*(\S+)", text)}
    missing = [points[index] for index in range(len(points)) if index not in found]
    if missing:
        at = "" if temperature is None else f" at {temperature} C"
        raise SimulationError(f"no period measured at {missing[:3]}{at}; see {deck.with_suffix('.log')}")
    return {point: cycles / found[index] for index, point in enumerate(points)}


def ranges_in_use(ends, ratios, reference_hz, order, margin):
    """Ranges that the calibration's search takes for some ratio, from the ends of every range.

    ends maps (range, band, fine) to frequency for band 0 at fine 63 and band 15 at fine 0. Each ratio
    takes the first range in `order` whose ends hold its target with the margin. When a ratio finds no
    range, every range is returned, so that the search reports the miss on the whole table.
    """
    used = set()
    for ratio in ratios:
        target = ratio * reference_hz
        for range_trim in order:
            top, bottom = ends[(range_trim, 0, 63)], ends[(range_trim, 15, 0)]
            if not (math.isfinite(top) and math.isfinite(bottom)):
                raise ValueError(f"range {range_trim} has no finite end frequencies")
            if top >= margin * target and bottom <= target / margin:
                used.add(range_trim)
                break
        else:
            return sorted(order)
    return sorted(used)


def end_guesses():
    """Estimates of band 0 at fine 63 and band 15 at fine 0 in every range, which size the end points' runs."""
    guesses = {}
    for range_trim in range(4):
        guesses[(range_trim, 0, 63)] = 400e6 * 1.3 ** range_trim
        guesses[(range_trim, 15, 0)] = 220e6 * 1.25 ** range_trim
    return guesses


def point_estimate(top, bottom, band, fine):
    """Estimate of fine 0 or 63 of a band from the ends of its range, which sizes the point's run."""
    high = top * (bottom * 1.14 / top) ** (band / 15)
    return high if fine == 63 else high / 1.14


def tuning_table(corner):
    """Fine 0 and 63 of bands 0 and 15 in every range, and of every band in the ranges that the calibration
    or the logic's search can take, each point's estimate taken from the ends of its range.

    The search reads the end bands of each range it tries, but the other bands only of the range it
    takes, so the bands of a range that no ratio takes are not run.
    """
    from model import model_bench

    guesses = end_guesses()
    ends = frequencies(corner, list(guesses), list(guesses.values()), "tuning_ends", slowest=0.5)
    used = set(ranges_in_use(ends, model_bench.RATIOS, model_bench.F_REF, model_bench.RANGE_ORDER, model_bench.RANGE_MARGIN))
    # the logic's own order, with margins on either side of its count limits
    for margin in (1.02, 1.04):
        used.update(ranges_in_use(ends, model_bench.RATIOS, model_bench.F_REF, logic_search.RANGE_ORDER, margin))

    bands, runs = {}, {}
    for range_trim in range(4):
        top, bottom = ends[(range_trim, 0, 63)], ends[(range_trim, 15, 0)]
        bands[range_trim] = range(16) if range_trim in used else (0, 15)
        points, estimates = [], []
        for band in bands[range_trim]:
            for fine in (0, 63):
                if (range_trim, band, fine) in ends:
                    continue
                points.append((range_trim, band, fine))
                estimates.append(point_estimate(top, bottom, band, fine))
        runs[range_trim] = (corner, points, estimates, f"tuning{range_trim}")

    # the four ranges' decks are independent, so they run at once
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = {range_trim: pool.submit(frequencies, *arguments) for range_trim, arguments in runs.items()}
    table = {}
    for range_trim, result in results.items():
        measured = result.result() | ends
        for band in bands[range_trim]:
            table[(range_trim, band)] = (measured[(range_trim, band, 0)], measured[(range_trim, band, 63)])
    check_table(table)
    return table


ANCHOR_CODES = (0, 16, 32, 48, 63)


def dac_curve(corner, range_trim, band, low_hz, high_hz):
    """Frequency at every fine code in one band.

    The DAC's output is read as the nmos current of the three stages in the operating point of every
    code, with each stage's starver node held where the starvers conduct, which is exact to well under a
    tenth of an LSB. Frequency transients at five codes map that current to frequency by a quadratic.
    Transients at every code read 0.1 % apart from point to point, because each starts the ring and the
    regulator afresh, and that is half an LSB.
    """
    levels = loop_bench.code_levels(range_trim, band, 0)
    # ring3 is held low, which stops the ring and lets each point converge at ff; the nmos starver nodes
    # are held, so every nmos leg steered into a stage conducts whatever the stage's state, and the pmos
    # side is left free, since holding it would load vreg with all three stages' current
    stages = (1, 2, 3)
    sources = ["vcode code 0 0", "vhold xdco.ring3 0 0"]
    sources += [f"vhold_sn{stage} xdco.sn{stage} 0 {STARVER_HOLD_V}" for stage in stages]
    current = "-(" + " + ".join(f"i(vhold_sn{stage})" for stage in stages) + ")"
    for pin in loop_bench.CODE_PINS:
        if pin.startswith("fine"):
            weight = 1 << int(pin[4:])
            level = f"floor((v(code) + 0.5) / {weight}) - 2 * floor((v(code) + 0.5) / {2 * weight})"
            sources.append(f"b{pin} {pin}_source 0 v = {corner.vdd} * ({level})")
        else:
            sources.append(f"v{pin} {pin}_source 0 {corner.vdd * levels[pin]}")
        sources.append(f"r{pin} {pin}_source {pin} 1k")
    # the operating point from scratch needs gmin stepping at ff at every code, even swept from the code
    # before, so each code's operating point starts from the nodesets of the middle code's instead
    start = corner.folder / "dac_start.sp"
    start.write_text(tuning_deck(corner, "\n".join(sources), f"alter vcode = 32\nop\nwrite {start.stem}.raw", ""))
    (corner.folder / f"{start.stem}.raw").unlink(missing_ok=True)
    ngspice(start, start.with_suffix(".log"))
    held = ("code", "xdco.ring3", *(f"xdco.sn{stage}" for stage in stages))
    nodesets = loop_bench.nodeset_lines(read_raw(corner.folder / f"{start.stem}.raw"), held=held)
    control = "\n".join(f"alter vcode = {code}\nop\nlet stages_{code} = {current}\nprint stages_{code} >> dac_bias.txt\n"
                        f"destroy all" for code in range(64))
    path = corner.folder / "dac_bias.sp"
    path.write_text(tuning_deck(corner, "\n".join(sources), control, nodesets))
    bias = bias_from_text(_run(path, "dac_bias.txt"))
    points = [(range_trim, band, code) for code in ANCHOR_CODES]
    estimates = [low_hz + (high_hz - low_hz) * code / 63 for code in ANCHOR_CODES]
    anchors = frequencies(corner, points, estimates, "dac_anchors", cycles=6, steps_a_cycle=40)
    return frequency_from_bias(bias, [anchors[point] for point in points]), bias


def bias_from_text(text):
    """Stage current at fine codes 0 to 63 from the printed values stages_CODE = VALUE; a code missing or
    twice fails."""
    found = re.findall(r"(?m)^stages_(\d+)\s*=\s*(\S+)\s*$", text)
    codes = [int(code) for code, _ in found]
    if sorted(codes) != list(range(64)):
        raise SimulationError(f"stage current read at {len(set(codes))} of 64 fine codes")
    try:
        values = {int(code): float(value) for code, value in found}
    except ValueError:
        raise SimulationError("a stage current cannot be read") from None
    bias = np.array([values[code] for code in range(64)])
    if not np.all(np.isfinite(bias)):
        raise SimulationError("a stage current is not a number")
    return bias


def frequency_from_bias(bias, anchor_hz):
    """Frequency of every code from its stage current, by a quadratic through the anchor codes."""
    bias = np.asarray(bias, dtype=float)
    anchor_hz = np.asarray(anchor_hz, dtype=float)
    if bias.shape != (64,) or anchor_hz.shape != (len(ANCHOR_CODES),):
        raise ValueError("need 64 stage currents and one frequency at each anchor code")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(anchor_hz))):
        raise ValueError("stage currents and anchor frequencies must be finite")
    fit = np.polyfit(bias[list(ANCHOR_CODES)], anchor_hz, 2)
    return np.polyval(fit, bias)


def other_temperature(temperature, change=20.0, low=-40.0, high=125.0):
    """The temperature `change` kelvin above, or below where above leaves the range."""
    other = temperature + change if temperature + change <= high else temperature - change
    if not low <= other <= high:
        raise ValueError(f"no temperature {change} K from {temperature} lies within {low} to {high}")
    return other


def temperature_shift(corner, code, estimate_hz, temperature, change=20.0, low=-40.0, high=125.0):
    """Relative frequency change at one code for a temperature change of `change` kelvin, upward unless that leaves the range."""
    other = other_temperature(temperature, change, low, high)
    lines = []
    for index, level in enumerate((temperature, other)):
        lines.append(f"option temp={level}\n{_alters(corner, code)}\n"
                     f"tran {1 / (estimate_hz * 40):.4g} {1e-9 + 9 / (0.8 * estimate_hz):.4g} 0 {1 / (estimate_hz * 40):.4g}\n"
                     f"meas tran period_{index} trig v(clk) val={corner.vdd / 2} rise=2 targ v(clk) val={corner.vdd / 2} rise=8\n"
                     f"print period_{index} >> temperature.txt\ndestroy all")
    deck = _deck(corner, "temperature", "", "\n".join(lines))
    text = _run(deck, "temperature.txt")
    found = dict(re.findall(r"(?m)^period_(\d)\s*=\s*(\S+)", text))
    if set(found) != {"0", "1"}:
        raise SimulationError(f"temperature points not measured; see {deck.with_suffix('.log')}")
    return other - temperature, float(found["0"]) / float(found["1"]) - 1


def code_frequencies(corner, codes, estimates, temperatures, name="codes"):
    """Frequency of clk at each code at each temperature, each point from its own operating point.

    One deck runs every code at one temperature, and the decks run at once. Every point reads the same
    window (rise 2 to rise 8 after the ring starts), so a shift between temperatures carries the same
    reading error at both ends.
    """
    if len(codes) != len(estimates) or not codes:
        raise ValueError("need one estimate for each code, and at least one code")

    with ThreadPoolExecutor(max_workers=len(temperatures)) as pool:
        runs = {temperature: pool.submit(frequencies, corner, codes, estimates, f"{name}{index}", cycles=6, skip=2,
                                         steps_a_cycle=40, slowest=0.5, temperature=temperature)
                for index, temperature in enumerate(temperatures)}
    return {temperature: run.result() for temperature, run in runs.items()}


def check_table(table):
    """Frequencies must rise with the fine code and fall with the band, in every range."""
    for (range_trim, band), (low, high) in sorted(table.items()):
        if not high > low:
            raise SimulationError(f"range {range_trim}, band {band}: fine 63 at {high / 1e6:.1f} MHz is not above fine 0")
        below = [other for (other_range, other) in table if other_range == range_trim and other < band]
        if below and not high < table[(range_trim, max(below))][1]:
            raise SimulationError(f"range {range_trim}: band {band} is not slower than band {max(below)}")


def cubic_fit(frequencies_hz):
    """Coefficients a0..a3 of the DAC curve on x = (code - 31.5)/32 and y = f/f_mid - 1 over the half span."""
    codes = np.arange(len(frequencies_hz))
    if len(codes) != 64:
        raise ValueError("the DAC curve needs 64 codes")
    x = (codes - 31.5) / 32
    middle = 0.5 * (frequencies_hz[0] + frequencies_hz[-1])
    half_span = 0.5 * (frequencies_hz[-1] - frequencies_hz[0])
    if not half_span > 0:
        raise ValueError("the DAC curve does not rise from code 0 to 63")
    y = (np.asarray(frequencies_hz) - middle) / half_span
    return np.polyfit(x, y, 3)[::-1]


# impulse sensitivity

def impulse_sensitivity(corner, code, frequency_hz, kicks=20, charge_c=4e-15, width_s=10e-12):
    """Shift of the ring's timing per unit charge against the phase of the kick, for every ring node.

    One transient puts `kicks` charge pulses on each ring node in turn, two and a fraction periods apart,
    and a second transient without them gives the unperturbed edges. Returns per node (phase, s/C),
    the ring node waveforms over one period, and the period.
    """
    period = 1 / frequency_hz
    spacing = (2 + 1 / kicks) * period
    start = 10 * period
    total = kicks * len(RING_NODES)
    times = start + spacing * np.arange(total)
    stop = times[-1] + 3 * period
    sources = []
    for n, node in enumerate(RING_NODES):
        pulses = []
        for t in times[n::len(RING_NODES)]:
            pulses += [f"{t:.6e} 0", f"{t + 2e-12:.6e} {{amplitude}}", f"{t + 2e-12 + width_s:.6e} {{amplitude}}",
                       f"{t + 4e-12 + width_s:.6e} 0"]
        sources.append(f"ikick_{node} 0 xdco.{node} pwl({' '.join(pulses)})")
    extra = "\n".join(sources) + "\n.param amplitude=0"
    step = period / 100
    vectors = "v(osc) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3)"
    control = (f"{_alters(corner, code)}\n"
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\nwrdata isf_still.dat {vectors}\nreset\n"
               f"alterparam amplitude = {charge_c / (width_s + 2e-12):.6g}\nreset\n{_alters(corner, code)}\n"
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\nwrdata isf_kicked.dat {vectors}")
    deck = _deck(corner, "isf", extra.replace("{amplitude}", "{amplitude}"), control)
    ngspice(deck, deck.with_suffix(".log"))
    still = read_columns(corner.folder / "isf_still.dat", ["osc", *RING_NODES])
    kicked = read_columns(corner.folder / "isf_kicked.dat", ["osc", *RING_NODES])
    level = float(np.median(still["osc"][still["time"] > start]))
    return sensitivity_from_edges(measure.crossings(still["time"], still["osc"], level),
                                  measure.crossings(kicked["time"], kicked["osc"], level),
                                  times + 1e-12 + width_s / 2, charge_c, len(RING_NODES)), _cycle_waves(still, start, period)


def _cycle_waves(waves, start, period):
    time = waves["time"]
    level = float(np.median(waves["osc"][time > start]))
    rises = measure.crossings(time, waves["osc"], level)
    rises = rises[rises > start]
    phase = np.linspace(0, 1, 101)[:-1]
    sample = rises[0] + phase * (rises[1] - rises[0])
    return {"phase": phase, **{node: np.interp(sample, time, waves[node]) for node in RING_NODES},
            "period_s": float(rises[1] - rises[0])}


def sensitivity_from_edges(still, kicked, kick_times, charge_c, nodes):
    """Per node, the phase of each kick (0 to 1 after a rise of the output) and the edge shift it caused per coulomb.

    The shift is the step in (kicked - still) edge times across each kick, read from the edges between
    one and two periods after it. Positive means the edges came earlier.
    """
    still, kicked = np.asarray(still, dtype=float), np.asarray(kicked, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kicked) != len(still):
        raise ValueError(f"the kicked run has {len(kicked)} edges and the still run {len(still)}")
    if charge_c == 0 or len(kick_times) < 2 * nodes:
        raise ValueError("need a charge and at least two kicks a node")
    period = float(np.median(np.diff(still)))
    difference = kicked - still
    result = {}
    for n in range(nodes):
        phases, shifts = [], []
        for t in kick_times[n::nodes]:
            before = np.nonzero(still < t)[0]
            after = np.nonzero(still > t + period)[0]
            if len(before) < 1 or len(after) < 1:
                raise ValueError("a kick lies outside the run's edges")
            phases.append((t - still[before[-1]]) / period)
            shifts.append(-(difference[after[0]] - difference[before[-1]]) / charge_c)
        order = np.argsort(phases)
        result[n] = (np.array(phases)[order], np.array(shifts)[order])
    return result


# device noise at bias points of the cycle

NOISE_FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8)
NOISE_PATHS = ("own", "shared", "vreg")
STAGE_DEVICE = re.compile(r"^x(?:sp|ip|in|sn)([123])$|^x\w+_([123])$")


def noise_phases(cycle, uniform=12, near=(-0.07, -0.03, 0.03, 0.07)):
    """Phases of the cycle at which the ring is held for .noise: a uniform grid and four more around each
    crossing of ring1, where its starvers carry the edge current."""
    phase, ring1 = np.asarray(cycle["phase"], dtype=float), np.asarray(cycle["ring1"], dtype=float)
    middle = 0.5 * (ring1.max() + ring1.min())
    above = ring1 > middle
    turns = np.nonzero(above != np.roll(above, 1))[0]
    if len(turns) != 2:
        raise ValueError(f"ring1 crosses its middle {len(turns)} times in one cycle, not twice")
    chosen = set(np.round(np.arange(uniform) / uniform, 4))
    for turn in turns:
        chosen |= {round(float((phase[turn] + offset) % 1.0), 4) for offset in near}
    return np.array(sorted(chosen))


def noise_path(vector):
    """The path of one device's noise vector of ngspice's noise plot, or None for a part or a total.

    Every device of the DCO's first stage is its own noise; the other stages reach ring1 only through
    `vreg` and are counted there with the regulator, the level shifter and the DCO's shunt on `vreg`.
    The rest of the DCO and the bias block feed the shared bias lines. Bench parts are 'bench'.
    """
    if not re.fullmatch(r"onoise[._]\S+", vector) or vector in ("onoise_spectrum", "onoise_total"):
        return None
    rest = vector[len("onoise."):]
    typed = re.fullmatch(r"[a-z]\.(\S+)", rest)
    if not typed:
        return "bench"
    segments = typed[1].split(".")
    if len(segments) < 2:
        return "bench"
    block, instance = segments[0], segments[1]
    if block == "xdco":
        if instance.startswith("xshunt"):
            return "vreg"
        stage = STAGE_DEVICE.match(instance)
        if stage:
            return "own" if (stage[1] or stage[2]) == "1" else "vreg"
        return "shared"
    if block == "xbias":
        return "shared"
    if block in ("xregulator", "xlevel_shifter"):
        return "vreg"
    return "bench"


def path_densities(vectors):
    """Noise power density by path (V^2/Hz at each frequency) from the vectors of one noise plot.

    A device's total is the vector of which no other vector is a part; the paths together must give
    onoise_spectrum within 2 %.
    """
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise ValueError("the noise plot holds no onoise_spectrum or frequency")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    parts = set()
    ordered = sorted(names)
    for index, name in enumerate(ordered):
        for other in ordered[index + 1:]:
            if not other.startswith(name):
                break
            if other[len(name)] in "._":
                parts.add(other)
    totals = [name for name in names if name not in parts]
    result = {path: np.zeros(len(vectors["frequency"])) for path in (*NOISE_PATHS, "bench")}
    for name in totals:
        path = noise_path(name)
        if path is None:
            raise ValueError(f"noise vector {name} names no device")
        result[path] += np.asarray(vectors[name], dtype=float) ** 2
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    summed = sum(result.values())
    if not np.all(np.isfinite(summed)) or np.any(np.abs(summed / total - 1) > 0.02):
        raise ValueError(f"the devices' noise gives {np.sqrt(summed / total).round(3).tolist()} of the total")
    return result


def read_ascii_raw(path):
    """Vectors of an ascii ngspice raw file of one real plot, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    head, marker, body = path.read_text(errors="replace").partition("Values:\n")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path} has no variable or point count") from None
    names = [line.split("\t")[2] for line in head.splitlines() if line.startswith("\t")]
    tokens = body.split()
    if not marker or len(names) != count or len(tokens) != points * (count + 1):
        raise SimulationError(f"{path} does not hold {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def ring_noise(corner, code, cycle):
    """Noise current into ring1 by path at bias points sampled from the oscillating ring.

    At each phase every ring node is held by a source at its voltage in the transient, so each stage
    carries the current of that moment of its edge, and .noise reads the current of ring1's source
    through a current-controlled source. Returns {"phases", "frequencies", path: [[A^2/Hz] a phase]}.
    """
    phases = noise_phases(cycle)
    grid = np.asarray(cycle["phase"], dtype=float)
    held = {node: np.interp(phases, grid, np.asarray(cycle[node], dtype=float), period=1.0) for node in RING_NODES}
    extra = "\n".join(f"vhold_{node} xdco.{node} 0 dc 0{' ac 1' if node == 'ring1' else ''}" for node in RING_NODES)
    extra += "\nhsense sense 0 vhold_ring1 1"
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    lines = [_alters(corner, code), "set filetype=ascii"]
    for index in range(len(phases)):
        alters = "\n".join(f"alter vhold_{node} dc = {held[node][index]:.5f}" for node in RING_NODES)
        lines.append(f"{alters}\nnoise v(sense) vhold_ring1 dec 1 {low:g} {high:g} 1\nsetplot noise1\n"
                     f"write ring_noise_{index}.raw\ndestroy all")
    for index in range(len(phases)):
        (corner.folder / f"ring_noise_{index}.raw").unlink(missing_ok=True)
    deck = _deck(corner, "ring_noise", extra, "\n".join(lines), klu=False)
    ngspice(deck, deck.with_suffix(".log"))
    result = {"phases": phases.tolist(), "frequencies": list(NOISE_FREQUENCIES), **{path: [] for path in NOISE_PATHS}}
    for index in range(len(phases)):
        vectors = read_ascii_raw(corner.folder / f"ring_noise_{index}.raw")
        frequencies = vectors.get("frequency")
        if frequencies is None or not np.allclose(frequencies, NOISE_FREQUENCIES, rtol=1e-3):
            raise SimulationError(f"ring_noise_{index}.raw is not swept at {NOISE_FREQUENCIES}")
        try:
            densities = path_densities(vectors)
        except ValueError as error:
            raise SimulationError(f"phase {phases[index]:.3f}: {error}") from None
        for path in NOISE_PATHS:
            result[path].append(densities[path].tolist())
    return result


# detector offset and noise

BBPD_DECK = Path(__file__).resolve().parent.parent / "benches" / "bbpd.sp"
BBPD_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"]
BALANCE_LINE = "  wrdata bbpd_balance.txt v(vdd) v(ref) v(div)\n"
DETECTOR_NOISE_HZ = 1e9


def detector_deck(text, includes):
    """The bbpd bench's deck cut after its offset search and the balance run, with the corner's includes."""
    if BALANCE_LINE not in text or "\n" not in text:
        raise SimulationError("the bbpd deck has no balance run to stop after")
    title, rest = text.split("\n", 1)
    head = rest[:rest.index(BALANCE_LINE) + len(BALANCE_LINE)]
    return f"{title}\n{includes}{head}else\n  echo \"bbpd: no flip between the search's ends\"\nend\n.endc\n.end\n"


def detector(corner):
    """Offset (s, div late of ref at the balance) and the rms noise (s) of the detector at the corner.

    The offset is the bbpd bench's own search on one sample without mismatch. The noise is the input
    pair's noise from .noise with ref high and div held where the two sides of the split cross, referred
    to the div pin, taken over the bandwidth of an aperture as long as the div edge and divided by that
    edge's slope.
    """
    kit_cells(BBPD_CELLS, corner.folder / "bbpd_cells.spice")
    includes = f'.include "{corner.header}"\n.include "{corner.netlist}"\n.include "{corner.folder / "bbpd_cells.spice"}"\n'
    deck = corner.folder / "detector.sp"
    deck.write_text(detector_deck(BBPD_DECK.read_text(), includes))
    (corner.folder / "bbpd_balance.txt").unlink(missing_ok=True)
    ngspice(deck, deck.with_suffix(".log"))
    try:
        pins = bbpd_post.pin_figures(measure.read_wrdata(corner.folder / "bbpd_balance.txt", ["time", "v(vdd)", "v(ref)", "v(div)"]))
    except ValueError as error:
        raise SimulationError(f"detector balance: {error}; see {deck.with_suffix('.log')}") from None
    edge_s = pins["div_edge_ps"] * 1e-12

    held = (f"{includes}vdd vdd 0 {{vdd}}\nvref ref 0 {{vdd}}\nvdiv div 0 dc 0 ac 1\nxdut vdd 0 ref div up bbpd\n"
            f"vlead xdut.lead_b 0 {{vdd}}\nvlag xdut.lag_b 0 {{vdd}}\n")
    sweep = corner.folder / "detector_split.sp"
    sweep.write_text(f"* detector split crossing\n{held}.control\nset wr_singlescale\ndc vdiv 0 {corner.vdd} 0.01\n"
                     f"wrdata detector_split.dat v(xdut.sense) v(xdut.senseb)\n.endc\n.end\n")
    ngspice(sweep, sweep.with_suffix(".log"))
    split = read_columns(corner.folder / "detector_split.dat", ["sense", "senseb"])
    level = measure.crossings(split["time"], split["sense"] - split["senseb"], 0.0, "fall" if split["sense"][0] > split["senseb"][0] else "rise")[0]
    noise_deck = corner.folder / "detector_noise.sp"
    noise_deck.write_text(f"* detector input pair noise\n{held}.control\nalter vdiv dc = {level:.6f}\n"
                          f"noise v(xdut.x1, xdut.x2) vdiv dec 1 {DETECTOR_NOISE_HZ:g} {DETECTOR_NOISE_HZ:g}\n"
                          f"setplot noise1\nlet density = inoise_spectrum\nprint density >> detector_noise.txt\n.endc\n.end\n")
    text = _run(noise_deck, "detector_noise.txt")
    found = re.search(r"(?m)^density\s*=\s*(\S+)", text)
    if not found:
        raise SimulationError(f"no input noise density in detector_noise.txt; see {noise_deck.with_suffix('.log')}")
    return pins["offset_ps"] * 1e-12, detector_noise_s(float(found[1]), edge_s, corner.vdd)


def detector_noise_s(density_v, edge_s, vdd):
    """Rms time noise of a sampler whose input noise density is density_v (V/sqrt(Hz), white) over the
    bandwidth 1/(2 t) of an aperture t as long as the 10 to 90 % edge, divided by that edge's slope."""
    if not (density_v > 0 and edge_s > 0 and vdd > 0) or not all(map(math.isfinite, (density_v, edge_s, vdd))):
        raise ValueError("the noise density, edge time and supply must be positive")
    return density_v * math.sqrt(1 / (2 * edge_s)) / (0.8 * vdd / edge_s)
