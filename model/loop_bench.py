"""Closed-loop transistor run of the tile clock generator at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import efm, measure
from model.spice_run import SimulationError, kit_cells, ngspice, read_columns

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 40e6
RATIO = 16
STOP_S = 5.0e-6
WINDOW_S = 1.6e-6
KP_ACQ = 1140
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]


@dataclass
class Corner:
    name: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n.include "{self.folder / "kit_cells.spice"}"\n'


# dco tuning at the corner

TUNING_DECK = """* dco tuning points
{includes}
vdd vdd 0 {{vdd}}
ven enable_source 0 {{vdd}}
ren enable_source bias_en 1k
vout_en out_en_source 0 {{vdd}}
rout_en out_en_source out_en 1k
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco vreg 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xdivider_input clk 0 0 vdd vdd divider_input sky130_fd_sc_hd__inv_2
{codes}
* the ring's operating point is balanced, so one node is pulled low to start it
.ic v(xdco.ring1)=0
.options method=trap
.control
set wr_singlescale
{points}
.endc
.end
"""

CODE_PINS = ["band0", "band1", "band2", "band3", "fine0", "fine1", "fine2", "fine3", "fine4", "fine5", "range0", "range1"]


def code_levels(range_trim, band, fine):
    bits = {f"band{i}": band >> i & 1 for i in range(4)} | {f"fine{i}": fine >> i & 1 for i in range(6)}
    return bits | {f"range{i}": range_trim >> i & 1 for i in range(2)}


def tuning(corner, points, cycles=8, slowest_hz=200e6, below_ok=False):
    """Frequency of clk for each (range, band, fine), from one deck that alters the code sources.

    With below_ok, a point too slow to show its cycles within the window is returned as 0 Hz.
    """
    if not points:
        return {}
    codes = "\n".join(f"v{pin} {pin}_source 0 0\nr{pin} {pin}_source {pin} 1k" for pin in CODE_PINS)
    step = 1 / 500e6 / 50
    stop = 25e-9 + (cycles + 6) / slowest_hz
    steps = []
    for index, (range_trim, band, fine) in enumerate(points):
        alters = "\n".join(f"alter v{pin} = {corner.vdd * level}" for pin, level in code_levels(range_trim, band, fine).items())
        steps.append(f"{alters}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                     f"meas tran period_{index} trig v(clk) val={corner.vdd / 2} rise=5 "
                     f"targ v(clk) val={corner.vdd / 2} rise={5 + cycles}\n"
                     f"destroy all")
    deck = corner.folder / f"tuning{len(list(corner.folder.glob('tuning*.sp')))}.sp"
    deck.write_text(TUNING_DECK.format(includes=corner.includes(), codes=codes, points="\n".join(steps)))
    text = ngspice(deck, deck.with_suffix(".log"))
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^period_(\d+)\s*=\s*(\S+)", text)}
    missing = [points[index] for index in range(len(points)) if index not in found]
    if below_ok:
        found.update({index: math.inf for index in range(len(points)) if index not in found})
    elif missing:
        raise SimulationError(f"dco tuning measured no period at {missing[:3]}; see {deck.with_suffix('.log')}")
    return {point: cycles / found[index] for index, point in enumerate(points)}


def dither_share(frac, edges=4096):
    """Share of efm_clk edges at each dither value (-1..+2) for a constant fraction word."""
    dither = efm.product_dither(np.full(edges, frac))[256:]
    return {value: float(np.mean(dither == value)) for value in range(-1, 3)}


def mean_period(word, periods):
    """Mean DCO period for a held word, each dithered code lasting a whole number of DCO cycles."""
    share = dither_share(word & 0xFF)
    return sum(weight * periods[(word >> 8) + value] for value, weight in share.items() if weight)


def stored_state(corner, target_hz):
    """Range, band and 14-bit word that the calibration would have stored for the target frequency.

    The loop's integral is frozen in the gears and steps a quarter unit a cycle in tracking, so the
    stored word must sit within a few units of the settled one: the word is solved from the periods
    of the codes the modulator visits, weighted as the modulator visits them.
    """
    for range_trim in (1, 2, 0, 3):
        ends = tuning(corner, [(range_trim, 0, 63), (range_trim, 15, 0)], below_ok=True)
        if ends[(range_trim, 0, 63)] > target_hz > ends[(range_trim, 15, 0)]:
            break
    else:
        raise SimulationError(f"no range setting reaches {target_hz / 1e6:.1f} MHz")

    # binary search for the slowest band still at or above the target at fine 32
    low_band, high_band, middles = 0, 15, {}
    while low_band < high_band:
        band = (low_band + high_band + 1) // 2
        middles.update(tuning(corner, [(range_trim, band, 32)], below_ok=True))
        if middles[(range_trim, band, 32)] >= target_hz:
            low_band = band
        else:
            high_band = band - 1
    candidates = [band for band in (low_band, low_band + 1) if band <= 15]
    middles.update(tuning(corner, [(range_trim, band, 32) for band in candidates if (range_trim, band, 32) not in middles], below_ok=True))
    band = min(candidates, key=lambda band: abs(middles[(range_trim, band, 32)] - target_hz))

    slope = tuning(corner, [(range_trim, band, 16), (range_trim, band, 48)], slowest_hz=0.7 * target_hz)
    low, high = slope[(range_trim, band, 16)], slope[(range_trim, band, 48)]
    if not high > low:
        raise SimulationError(f"fine code does not raise the frequency in band {band}: {low:.4g} Hz, {high:.4g} Hz")
    centre = int(np.clip(round(16 + 32 * (target_hz - low) / (high - low)), 5, 58))
    periods = {}
    for _ in range(4):
        codes = [code for code in range(centre - 3, centre + 4) if code not in periods]
        measured = tuning(corner, [(range_trim, band, code) for code in codes], cycles=60, slowest_hz=0.8 * target_hz)
        periods.update({code: 1 / measured[(range_trim, band, code)] for code in codes})
        words = np.arange((centre - 2) * 256, (centre + 2) * 256)
        errors = np.array([mean_period(int(word), periods) for word in words]) - 1 / target_hz
        crossing = np.nonzero(np.diff(np.sign(errors)))[0]
        if len(crossing):
            break
        centre = int(np.clip(centre + (3 if errors[0] > 0 else -3), 5, 58))
    else:
        raise SimulationError(f"no word in band {band} gives {target_hz / 1e6:.1f} MHz near fine code {centre}")
    word = int(words[crossing[0]] if abs(errors[crossing[0]]) < abs(errors[crossing[0] + 1]) else words[crossing[0] + 1])
    periods.setdefault(16, 1 / low)
    periods.setdefault(48, 1 / high)
    return range_trim, band, word, (high - low) / 32, periods


# ten reference cycles on transistors

TRANSISTOR_DECK = """* closed loop on transistors at N = {ratio}
{includes}
.include "{top}"
vdd vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 0 100p 100p {half:.6g} {period:.6g})
rref ref_source ref_in 200
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vreset reset_source 0 pwl(0 0 2n 0 2.1n {{vdd}})
rreset reset_source rst_n 1k
xpll vdd 0 ref div up efm_clk clk_out {pins} pll
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* logic, co-simulated; its first gates load ref, efm_clk and up
{logic_loads}
.model pll_logic_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=200p
alogic_in [ref efm_clk up rst_n] [ref_d efm_clk_d up_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p
alogic [ref_d efm_clk_d up_d rst_n_d] [{logic_outputs}] pll_logic_cosim
alogic_out [{bridge_inputs}] [{bridge_outputs}] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise=80p t_fall=80p

* kit cells drive the analog inputs
{drivers}

* the ring's operating point is balanced, so one node is pulled low to start it
.ic v(xpll.xdco.ring1)=0
* the tile is powered and at the stored codes before the run starts: the operating point is found
* with them, and each bridge inverts where the pin starts high, so the logic's outputs, all low
* until its first event, already give those levels
{stored_levels}
.options method=trap
.control
save {vectors}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
set wr_singlescale
wrdata {data} {vectors}
.endc
.end
"""

LOGIC_PINS = ["bias_en", "out_en", "band3", "band2", "band1", "band0", "range1", "range0", "fine5", "fine4", "fine3",
              "fine2", "fine1", "fine0", "p3", "p2", "p1", "p0", "ext", "rstb", "efm_sel1", "efm_sel0", "lock", "ratio_error"]
PLL_PINS = ["bias_en", "out_en", "band0", "band1", "band2", "band3", "fine0", "fine1", "fine2", "fine3", "fine4", "fine5",
            "range0", "range1", "p0", "p1", "p2", "p3", "ext", "rstb", "efm_sel0", "efm_sel1"]


def start_levels(range_trim, band, word):
    """Pin levels of the stored state at N = 16, which the operating point starts from."""
    levels = {pin: 0 for pin in LOGIC_PINS}
    return levels | code_levels(range_trim, band, word >> 8) | {"bias_en": 1, "efm_sel0": 1}


def logic_netlist(levels):
    """Bridge and driver lines, the logic's output vector in the wrapper's order (most significant first)."""
    outputs = " ".join(("" if levels[pin] else "~") + f"{pin}_d" for pin in LOGIC_PINS)
    drivers = "\n".join(f"xdrive_{pin} {pin}_b 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_1" for pin in LOGIC_PINS)
    loads = "\n".join(f"xload_{name} {name} 0 0 vdd vdd load_{name} sky130_fd_sc_hd__inv_1" for name in ("ref", "efm_clk", "up"))
    return {"logic_outputs": outputs, "bridge_inputs": " ".join(f"{pin}_d" for pin in LOGIC_PINS),
            "bridge_outputs": " ".join(f"{pin}_b" for pin in LOGIC_PINS), "drivers": drivers, "logic_loads": loads,
            "pins": " ".join(PLL_PINS)}


SETTLING_DECK = """* settling run, behavioural oscillator and dividers, at N = {ratio}
{includes}
.model settling_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
vdd vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 0 100p 100p {half:.6g} {period:.6g})
rref ref_source ref_in 200
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vreset reset_source 0 pwl(0 0 2n 0 2.1n {{vdd}})
rreset reset_source rst_n 1k
alogic_in [ref up rst_n] [ref_d up_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p
alogic [ref_d up_d rst_n_d] [~div_d ~lock_d ~out_en_d] settling_cosim
alogic_out [div_d lock_d out_en_d] [div_b lock_b out_en_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise=80p t_fall=80p
xdiv_driver div_b 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
xlock_driver lock_b 0 0 vdd vdd lock_flag sky130_fd_sc_hd__inv_1
xbbpd vdd 0 ref div up bbpd
xload_up up 0 0 vdd vdd load_up sky130_fd_sc_hd__inv_1
xload_ref ref 0 0 vdd vdd load_ref sky130_fd_sc_hd__inv_1
.options method=trap
.control
save v(ref) v(div) v(lock_flag)
tran {step:.4g} {stop:.6g} 0 {step:.4g}
set wr_singlescale
wrdata {data} v(ref) v(div) v(lock_flag)
.endc
.end
"""

TRANSISTOR_CYCLES = 10
SETTLING_STEP_S = 50e-12


def compile_logic(corner, top, name, parameters):
    sources = sorted({str(path) for pattern in ["rtl/*.sv", f"tb/{top}.sv"] for path in ROOT.glob(pattern)})
    if not any(path.endswith("pll_logic.sv") for path in sources):
        raise SimulationError("rtl/pll_logic.sv is missing")
    vvp = corner.folder / name
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", top,
               *[f"-P{top}.{key}={value}" for key, value in parameters.items()], *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog failed on {top}: {done.stderr.strip()[:400]}")
    return vvp


def transistor_run(corner, state, stop, vectors, name):
    """The whole transistor deck from the stored state, the divider released late."""
    range_trim, band, word = state
    levels = start_levels(range_trim, band, word)
    mask = int("".join(str(levels[pin]) for pin in LOGIC_PINS), 2)
    vvp = compile_logic(corner, "pll_logic_cosim", "logic.vvp", {"RATIO": RATIO, "PRESET_BAND": band, "PRESET_RANGE": range_trim,
                                                                   "PRESET_WORD": word, "START_LEVELS": mask})
    period = 1 / REFERENCE_HZ
    step = 1 / (RATIO * REFERENCE_HZ) / 50
    stored = "\n".join(f".ic v({pin})={corner.vdd * level}" for pin, level in levels.items() if pin in PLL_PINS)
    deck = corner.folder / f"{name}.sp"
    deck.write_text(TRANSISTOR_DECK.format(ratio=RATIO, includes=corner.includes(), top=ROOT / "spice/pll.spice", vvp=vvp.name,
                                           stored_levels=stored, half=period / 2 - 100e-12, period=period, step=step, stop=stop,
                                           vectors=" ".join(vectors.values()), data=f"{name}.dat", **logic_netlist(levels)))
    ngspice(deck, corner.folder / f"{name}.log")
    return read_columns(corner.folder / f"{name}.dat", list(vectors))


SHORT_VECTORS = {"clk": "v(xpll.clk)", "div": "v(div)", "ref": "v(ref)", "rstb": "v(rstb)", "supply_current": "i(vdd)"}
LONG_VECTORS = {"clk_out": "v(clk_out)", "lock_flag": "v(lock)", "div": "v(div)", "ref": "v(ref)", "supply_current": "i(vdd)"}


def whole_run_figures(waves, vdd):
    """locked, TIE and power of the whole transistor run over the window at its end."""
    time, level = waves["time"], vdd / 2
    start = STOP_S - WINDOW_S
    window = time >= start
    lock_rises = measure.crossings(time, waves["lock_flag"], level, "rise") if waves["lock_flag"].max() > level else np.array([])
    held = bool(len(lock_rises)) and lock_rises[0] < start and waves["lock_flag"][window].min() > level
    edges = measure.crossings(time[window], waves["clk_out"][window], level, "rise")
    frequency = measure.frequency_hz(edges)
    on_target = abs(frequency / (RATIO * REFERENCE_HZ) - 1) < 1e-3
    tie = measure.tie_pp_s(edges, period=1 / (RATIO * REFERENCE_HZ))
    power = measure.average_power_w(time[window], waves["supply_current"][window], vdd)
    errors = measure.time_error_s(measure.crossings(time, waves["ref"], level, "rise"),
                                  measure.crossings(time, waves["div"], level, "rise"))
    return {"locked": int(held and on_target), "tie_pp_ps": tie * 1e12, "power_mw": power * 1e3, "frequency_mhz": frequency / 1e6,
            "lock_us": lock_rises[0] * 1e6 if len(lock_rises) else float("nan"), "errors_ps": errors * 1e12}


def transistor_figures(waves, vdd, expected_step_s):
    """Count, correction sign, divider timing and power from the short transistor run."""
    time, level = waves["time"], vdd / 2
    release = measure.crossings(time, waves["rstb"], level, "rise")[0]
    clk = measure.crossings(time, waves["clk"], level, "rise")
    div = measure.crossings(time, waves["div"], level, "rise")
    div = div[div > release]
    div_fall = measure.crossings(time, waves["div"], level, "fall")
    ref = measure.crossings(time, waves["ref"], level, "rise")
    if len(div) < 4:
        raise ValueError(f"only {len(div)} div edges after the release")
    counts = [int(np.sum((clk > div[index] - 0.5 / (RATIO * REFERENCE_HZ)) & (clk <= div[index + 1] - 0.5 / (RATIO * REFERENCE_HZ))))
              for index in range(len(div) - 1)]
    before_first = clk[(clk > release) & (clk < div[0])]
    first_edges = len(before_first)
    div_delay = div[0] - before_first[-1]
    falls = div_fall[div_fall > div[0]]
    high_edges = int(round((falls[0] - div[0]) * RATIO * REFERENCE_HZ)) if len(falls) else 0
    errors = measure.time_error_s(ref, div)

    # a late div must be pulled in: after the loop's latency the error falls on every cycle while
    # it is positive, by at least two proportional steps over the run
    later = np.diff(errors[len(errors) // 2:])
    falling = later[errors[len(errors) // 2:-1] > 0]
    sign_right = bool(errors[0] > 0 and errors[-1] < errors[0] - 2 * expected_step_s
                      and len(falling) and np.all(falling < 0))
    last = time >= div[-1] - 4 / REFERENCE_HZ
    power = measure.average_power_w(time[last], waves["supply_current"][last], vdd)
    return {"counts": counts, "count_right": all(count == RATIO for count in counts), "errors_ps": errors * 1e12,
            "sign_right": sign_right, "first_edges": first_edges, "div_delay_s": div_delay, "high_edges": high_edges,
            "power_mw": power * 1e3}


# settling run on the behavioural oscillator and dividers

def period_table(periods):
    """Period for every fine code, linear between the measured codes and beyond them."""
    codes = np.array(sorted(periods))
    values = np.array([periods[code] for code in codes])
    table = np.interp(np.arange(64), codes, values)
    low, high = np.polyfit(codes[:2], values[:2], 1), np.polyfit(codes[-2:], values[-2:], 1)
    table[:codes[0]] = np.polyval(low, np.arange(codes[0]))
    table[codes[-1] + 1:] = np.polyval(high, np.arange(codes[-1] + 1, 64))
    return table


def settling_run(corner, state, periods, divider):
    range_trim, band, word = state
    (corner.folder / "dco_periods.txt").write_text("".join(f"{period * 1e9:.9f}\n" for period in period_table(periods)))
    parameters = {"RATIO": RATIO, "PRESET_BAND": band, "PRESET_RANGE": range_trim, "PRESET_WORD": word,
                  "FIRST_EDGES": divider["first_edges"], "HIGH_EDGES": max(divider["high_edges"], 1),
                  "DIV_DELAY_NS": f"{divider['div_delay_s'] * 1e9:.6f}", "EFM_DELAY_NS": f"{divider['div_delay_s'] * 1e9:.6f}",
                  "RECORD_FROM_NS": f"{(STOP_S - WINDOW_S) * 1e9 - 5:.3f}"}
    vvp = compile_logic(corner, "settling_cosim", "settling.vvp", parameters)
    period = 1 / REFERENCE_HZ
    deck = corner.folder / "settling.sp"
    deck.write_text(SETTLING_DECK.format(ratio=RATIO, includes=corner.includes(), vvp=vvp.name, half=period / 2 - 100e-12,
                                         period=period, step=SETTLING_STEP_S, stop=STOP_S, data="settling.dat"))
    for stale in ("clk_edges.txt", "words.txt"):
        (corner.folder / stale).unlink(missing_ok=True)
    ngspice(deck, corner.folder / "settling.log")
    waves = read_columns(corner.folder / "settling.dat", ["ref", "div", "lock_flag"])
    edges = read_numbers(corner.folder / "clk_edges.txt", 1)[:, 0] * 1e-9
    return waves, edges


def read_numbers(path, columns):
    if not path.is_file():
        raise SimulationError(f"the settling run wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable {path.name}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 3:
        raise SimulationError(f"{path.name} has {table.shape} values")
    return table


def figures(waves, edges, vdd):
    """locked, TIE and lock time of the settling run: lock set before the TIE window and held to the end, on frequency."""
    time, level = waves["time"], vdd / 2
    start = STOP_S - WINDOW_S
    window = time >= start
    lock_rises = measure.crossings(time, waves["lock_flag"], level, "rise") if waves["lock_flag"].max() > level else np.array([])
    held = bool(len(lock_rises)) and lock_rises[0] < start and waves["lock_flag"][window].min() > level
    inside = edges[(edges >= start) & (edges <= STOP_S)]
    frequency = measure.frequency_hz(inside)
    on_target = abs(frequency / (RATIO * REFERENCE_HZ) - 1) < 1e-3
    tie = measure.tie_pp_s(inside, period=1 / (RATIO * REFERENCE_HZ))
    errors = measure.time_error_s(measure.crossings(time, waves["ref"], level, "rise"),
                                  measure.crossings(time, waves["div"], level, "rise"))
    return {"locked": int(held and on_target), "tie_pp_ps": tie * 1e12, "frequency_mhz": frequency / 1e6,
            "lock_us": lock_rises[0] * 1e6 if len(lock_rises) else float("nan"), "errors_ps": errors * 1e12}


def main(mode):
    corner = Corner.from_environment()
    kit_cells(KIT_CELLS, corner.folder / "kit_cells.spice")
    range_trim, band, word, hz_per_code, periods = stored_state(corner, RATIO * REFERENCE_HZ)
    report = [f"corner {corner.name}: range {range_trim}, band {band}, word {word} ({word / 256:.3f}), "
              f"{hz_per_code / 1e6:.3f} MHz a fine code"]
    try:
        if mode == "loop":
            state = (range_trim, band, word)
            expected_step = KP_ACQ / 256 * hz_per_code / (RATIO * REFERENCE_HZ) / REFERENCE_HZ
            stop = (8 + TRANSISTOR_CYCLES) / REFERENCE_HZ
            short = transistor_figures(transistor_run(corner, state, stop, SHORT_VECTORS, "transistor"), corner.vdd, expected_step)
            report.append(f"transistor run: clk edges a div period {short['counts']}, detector error "
                          f"{np.round(short['errors_ps'], 1).tolist()} ps, expected step {expected_step * 1e12:.0f} ps, "
                          f"first div after {short['first_edges']} clk edges, delay {short['div_delay_s'] * 1e12:.0f} ps, "
                          f"high for {short['high_edges']} edges, power {short['power_mw']:.3f} mW")
            waves, edges = settling_run(corner, state, periods, short)
            settle = figures(waves, edges, corner.vdd)
            report.append(f"settling run: lock at {settle['lock_us']:.3f} us, {settle['frequency_mhz']:.4f} MHz over the window, "
                          f"TIE {settle['tie_pp_ps']:.2f} ps, detector error in 8-cycle means "
                          f"{np.round(measure.block_means(settle['errors_ps'], 8), 1).tolist()} ps")
            locked = settle["locked"] and short["count_right"] and short["sign_right"]
            print(f"locked = {int(locked)}")
            print(f"tie_pp_ps = {settle['tie_pp_ps']:.3f}")
            print(f"power_mw = {short['power_mw']:.4f}")
        elif mode == "loop_transistor":
            whole = whole_run_figures(transistor_run(corner, (range_trim, band, word), STOP_S, LONG_VECTORS, "whole"), corner.vdd)
            report.append(f"whole transistor run: lock at {whole['lock_us']:.3f} us, {whole['frequency_mhz']:.4f} MHz over the window, "
                          f"TIE {whole['tie_pp_ps']:.2f} ps, power {whole['power_mw']:.3f} mW, detector error in 8-cycle means "
                          f"{np.round(measure.block_means(whole['errors_ps'], 8), 1).tolist()} ps")
            print(f"locked = {whole['locked']}")
            print(f"tie_pp_ps = {whole['tie_pp_ps']:.3f}")
            print(f"power_mw = {whole['power_mw']:.4f}")
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        report.append(f"cpu time of the simulations: {(used.ru_utime + used.ru_stime) / 60:.1f} minutes")
        (corner.folder / "loop_report.txt").write_text("\n".join(report) + "\n")
        print("\n".join(report), file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "loop")
    except (SimulationError, ValueError) as error:
        sys.exit(f"loop bench failed: {error}")
