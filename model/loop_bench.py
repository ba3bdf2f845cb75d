"""Closed-loop transistor run of the tile clock generator at one corner."""

import math
import os
import pickle
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import compare, efm, logic_mirror, measure, phase_model
from model.spice_run import (CPU_SECONDS, SimulationError, children_cpu_s, kit_cells, ngspice, read_columns, read_raw,
                              time_reversals_s)

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 40e6
RATIO = 16
STOP_S = 5.0e-6
WINDOW_S = 1.6e-6
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]


DCO_CODES = "band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1"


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


# dco search at the corner

TUNING_DECK = """* dco tuning points
{includes}
vdd vdd 0 {{vdd}}
ven enable_source 0 {{vdd}}
ren enable_source bias_en 1k
vout_en out_en_source 0 {{vdd}}
rout_en out_en_source out_en 1k
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco vreg 0 iref_dco """ + DCO_CODES + """ 0 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xdivider_input clk 0 0 vdd vdd divider_input sky130_fd_sc_hd__inv_2
{codes}
* the ring's operating point is balanced, so one node is pulled low to start it
.ic v(xdco.ring1)=0
{nodesets}
.options method=trap klu
.control
set wr_singlescale
{points}
.endc
.end
"""

BLOCKS_STOP_S = 1.5e-6
CODE_SETTLE_S = 0.8e-6
BLOCKS_TAIL_S = 60e-9

CODE_PINS = DCO_CODES.split()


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
    # the ring starts within about 2 ns of the operating point; a longer window only adds time points
    stop = 10e-9 + (cycles + 6) / slowest_hz
    steps = []
    for index, (range_trim, band, fine) in enumerate(points):
        alters = "\n".join(f"alter v{pin} = {corner.vdd * level}" for pin, level in code_levels(range_trim, band, fine).items())
        steps.append(f"{alters}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                     f"meas tran period_{index} trig v(clk) val={corner.vdd / 2} rise=5 "
                     f"targ v(clk) val={corner.vdd / 2} rise={5 + cycles}\n"
                     f"destroy all")
    deck = corner.folder / f"tuning{len(list(corner.folder.glob('tuning*.sp')))}.sp"
    deck.write_text(TUNING_DECK.format(includes=corner.includes(), codes=codes, points="\n".join(steps), nodesets=""))
    text = ngspice(deck, deck.with_suffix(".log"))
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^period_(\d+)\s*=\s*(\S+)", text)}
    missing = [points[index] for index in range(len(points)) if index not in found]
    if below_ok:
        found.update({index: math.inf for index in range(len(points)) if index not in found})
    elif missing:
        raise SimulationError(f"dco tuning measured no period at {missing[:3]}; see {deck.with_suffix('.log')}")
    return {point: cycles / found[index] for index, point in enumerate(points)}


# operating point reuse

def nodeset_lines(vectors, held=()):
    """.nodeset of every node of the first point of a plot, except the nodes held by sources and the models' own nodes."""
    held = set(CODE_PINS) | {"vdd", "bias_en", "out_en", *held}
    nodes = {node_name(vector): float(values[0]) for vector, values in vectors.items()}
    lines = [f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items())
             if not ("#" in name or name == "time" or name in held or name.endswith("_source"))]
    if not lines:
        raise SimulationError("the operating point holds no node voltages")
    return "\n".join(lines)


def dither_share(frac, edges=4096):
    """Share of efm_clk edges at each dither value (-1..+2) for a constant fraction word."""
    dither = efm.product_dither(np.full(edges, frac))[256:]
    return {value: float(np.mean(dither == value)) for value in range(-1, 3)}


def mean_period(word, periods):
    """Mean DCO period for a held word, each dithered code lasting a whole number of DCO cycles."""
    share = dither_share(word & 0xFF)
    return sum(weight * periods[(word >> 8) + value] for value, weight in share.items() if weight)


SEARCH_SLOWEST = 0.7


def search(corner, target_hz, ranges):
    """Range and band for the target from points run from the operating point: the first of ranges whose
    band 0 at fine 63 and band 15 at fine 0 straddle the target, then the band whose fine 32 is nearest.

    Every decision compares a point with the target, so a point below 0.7 of it is only known to be slow
    (0 Hz) and its window ends there.
    """
    slowest = SEARCH_SLOWEST * target_hz
    for range_trim in ranges:
        ends = tuning(corner, [(range_trim, 0, 63), (range_trim, 15, 0)], slowest_hz=slowest, below_ok=True)
        if ends[(range_trim, 0, 63)] > target_hz > ends[(range_trim, 15, 0)]:
            break
    else:
        raise SimulationError(f"no range setting of {list(ranges)} reaches {target_hz / 1e6:.1f} MHz")

    # binary search for the slowest band still at or above the target at fine 32
    low_band, high_band, middles = 0, 15, {}
    while low_band < high_band:
        band = (low_band + high_band + 1) // 2
        middles.update(tuning(corner, [(range_trim, band, 32)], slowest_hz=slowest, below_ok=True))
        if middles[(range_trim, band, 32)] >= target_hz:
            low_band = band
        else:
            high_band = band - 1
    candidates = [band for band in (low_band, low_band + 1) if band <= 15]
    middles.update(tuning(corner, [(range_trim, band, 32) for band in candidates if (range_trim, band, 32) not in middles],
                          slowest_hz=slowest, below_ok=True))
    band = min(candidates, key=lambda band: abs(middles[(range_trim, band, 32)] - target_hz))
    return range_trim, band


def stored_state(corner, target_hz):
    """Range, band and 14-bit word that the calibration would have stored for the target frequency, with
    the periods of the codes around it and the settled node voltages of the analog blocks at the word.

    The search runs each point from the operating point, where the regulator overshoots by about 2 % of
    the DCO's frequency for a microsecond, so it only picks range and band. The word is solved from the
    periods of the codes the modulator visits, weighted as the modulator visits them, each measured from
    the settled state, because the loop's integral is frozen in the gears and steps a quarter unit a
    cycle in tracking, so the stored word must sit within a few units of the settled one.
    """
    range_trim, band = search(corner, target_hz, (1, 2, 0, 3))

    # settle at the estimate, then at the code whose settled frequency lies just below the target; the
    # search reads every point up to 2 % fast, so the band, or past its end the range, is stepped when
    # that code leaves the fine range
    settled = None
    for _ in range(6):
        slope = tuning(corner, [(range_trim, band, 16), (range_trim, band, 48)], slowest_hz=0.7 * target_hz)
        low, high = slope[(range_trim, band, 16)], slope[(range_trim, band, 48)]
        if not high > low:
            raise SimulationError(f"fine code does not raise the frequency in band {band}: {low:.4g} Hz, {high:.4g} Hz")
        hz_per_code = (high - low) / 32
        estimate = int(np.clip(round(16 + (target_hz - low) / hz_per_code), 5, 58))
        settled, tail = settled_blocks(corner, start_levels(range_trim, band, estimate << 8),
                                       BLOCKS_STOP_S if settled is None else CODE_SETTLE_S, BLOCKS_TAIL_S, start=settled,
                                       name=f"blocks_range{range_trim}_band{band}")
        estimate_hz = measure.frequency_hz(tail)
        centre = estimate + math.floor((target_hz - estimate_hz) / hz_per_code)
        if 5 <= centre <= 58:
            break
        band += -1 if centre > 58 else 1
        if not 0 <= band <= 15:
            range_trim += 1 if centre > 58 else -1
            if not 0 <= range_trim <= 3:
                break
            range_trim, band = search(corner, target_hz, (range_trim,))
    if not 5 <= centre <= 58:
        raise SimulationError(f"no band or range settles at {target_hz / 1e6:.1f} MHz within fine codes 5 to 58")
    if centre != estimate:
        settled, tail = settled_blocks(corner, start_levels(range_trim, band, centre << 8), CODE_SETTLE_S, BLOCKS_TAIL_S,
                                       start=settled, name="blocks_centre")
    settled_code = centre

    periods = {}
    for _ in range(4):
        codes = [code for code in range(centre - 3, centre + 4) if code not in periods]
        if not codes:
            break
        periods.update(code_periods(corner, range_trim, band, codes, settled))
        words = np.arange((centre - 2) * 256, (centre + 2) * 256)
        errors = np.array([mean_period(int(word), periods) for word in words]) - 1 / target_hz
        crossing = np.nonzero(np.diff(np.sign(errors)))[0]
        if len(crossing):
            break
        centre = int(np.clip(centre + (3 if errors[0] > 0 else -3), 5, 58))
    if not len(crossing):
        raise SimulationError(f"no word in band {band} gives {target_hz / 1e6:.1f} MHz near fine code {centre}")
    word = int(words[crossing[0]] if abs(errors[crossing[0]]) < abs(errors[crossing[0] + 1]) else words[crossing[0] + 1])
    if word >> 8 != settled_code:
        settled, tail = settled_blocks(corner, start_levels(range_trim, band, word), CODE_SETTLE_S, BLOCKS_TAIL_S,
                                       start=settled, name="blocks_word")

    # the slope points ran before the regulator settled, so they are scaled to the settled periods
    # before they extend the table for the codes that acquisition reaches
    scale = periods[settled_code] * (low + (settled_code - 16) * hz_per_code)
    table = dict(periods) | {16: scale / low, 48: scale / high}
    return {"range": range_trim, "band": band, "word": word, "hz_per_code": hz_per_code, "periods": periods,
            "table": table, "settled": settled, "tail": tail, "estimate_hz": estimate_hz, "estimate": estimate}


# settled state of the analog blocks

BLOCK_PINS = ["bias_en", "out_en", *CODE_PINS]

BLOCKS_DECK = """* analog blocks at the stored codes, run to their steady state
{includes}
.subckt analog_blocks vdd vss {pins} clk_out
xbias vdd vss bias_en iref_reg iref_dco bias
xregulator vdd vss iref_reg vreg regulator
xdco vreg vss iref_dco """ + DCO_CODES + """ 0 osc dco
xlevel_shifter vreg vdd vss osc out_en clk clk_out level_shifter
xdivider_input clk vss vss vdd vdd divider_input sky130_fd_sc_hd__inv_2
.ends analog_blocks
vdd vdd 0 {{vdd}}
{sources}
xpll vdd 0 {pins} clk_out analog_blocks
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
{start}
.options method=trap klu
.control
{control}
.endc
.end
"""

# instances and nets of the pll subcircuit that the run above shares with the whole deck
SHARED_PREFIXES = ("xpll.xbias.", "xpll.xregulator.", "xpll.xdco.", "xpll.xlevel_shifter.")
SHARED_NETS = ("xpll.iref_reg", "xpll.iref_dco", "xpll.vreg", "xpll.osc", "xpll.clk", "clk_out")


def node_name(vector):
    name = vector[2:-1] if vector.lower().startswith("v(") and vector.endswith(")") else vector
    return name.lower()


def shared_nodes(vectors):
    """Last value of every node that the whole deck also has, keyed by its name there."""
    nodes = {}
    for vector, values in vectors.items():
        name = node_name(vector)
        if "#" in name or name == "time":
            continue
        if name.startswith(SHARED_PREFIXES) or name in SHARED_NETS:
            nodes[name] = float(values[-1])
    return nodes


def blocks_deck(corner, levels, start, control):
    sources = "\n".join(f"v{pin} {pin}_source 0 {corner.vdd * levels[pin]}\nr{pin} {pin}_source {pin} 1k" for pin in BLOCK_PINS)
    if start is None:
        start_lines = ("* the ring's operating point is balanced, so one node is pulled low to start it\n"
                       ".ic v(xpll.xdco.ring1)=0")
    else:
        start_lines = "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(start.items()))
    return BLOCKS_DECK.format(includes=corner.includes(), pins=" ".join(BLOCK_PINS), sources=sources,
                                       start=start_lines, control=control)


def settled_blocks(corner, levels, stop, tail, start=None, name="blocks"):
    """Run the analog blocks at the given pin levels for stop seconds, from the operating point or from the
    node voltages start; return their node voltages at the end and the rising edges of clk over the last
    tail seconds."""
    step = 1 / (RATIO * REFERENCE_HZ) / 50
    control = f"set filetype=binary\ntran {step:.4g} {stop:.6g} {stop - tail:.6g} {step:.4g}\nwrite {name}.raw"
    deck = corner.folder / f"{name}.sp"
    deck.write_text(blocks_deck(corner, levels, start, control))
    ngspice(deck, deck.with_suffix(".log"))
    vectors = read_raw(corner.folder / f"{name}.raw")
    nodes = shared_nodes(vectors)
    missing = [net for net in SHARED_NETS if net not in nodes]
    if missing or not any(node.startswith("xpll.xdco.") for node in nodes):
        raise SimulationError(f"the settled run saved no {', '.join(missing) or 'dco node'}")
    clk = next(values for vector, values in vectors.items() if node_name(vector) == "xpll.clk")
    edges = measure.crossings(vectors["time"], clk, corner.vdd / 2, "rise")
    return nodes, edges


def code_periods(corner, range_trim, band, codes, start, cycles=40):
    """DCO period at each fine code, each run from the settled node voltages start, so that the
    regulator begins at its settled level and the code step alone moves it."""
    level = corner.vdd / 2
    step = 1 / (RATIO * REFERENCE_HZ) / 50
    # the codes lie within about 1 % of the target, so the window ends at 0.95 of it
    stop = 2e-9 + (cycles + 3) / (0.95 * RATIO * REFERENCE_HZ)
    runs = []
    for index, code in enumerate(codes):
        alters = "\n".join(f"alter v{pin} = {corner.vdd * value}" for pin, value in code_levels(range_trim, band, code).items())
        runs.append(f"{alters}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                    f"meas tran period_{index} trig v(xpll.clk) val={level} rise=2 targ v(xpll.clk) val={level} rise={2 + cycles}\n"
                    f"destroy all")
    levels = start_levels(range_trim, band, codes[0] << 8)
    name = f"codes{len(list(corner.folder.glob('codes*.sp')))}"
    deck = corner.folder / f"{name}.sp"
    deck.write_text(blocks_deck(corner, levels, start, "\n".join(runs)))
    text = ngspice(deck, deck.with_suffix(".log"))
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^period_(\d+)\s*=\s*(\S+)", text)}
    missing = [codes[index] for index in range(len(codes)) if index not in found]
    if missing:
        raise SimulationError(f"no period measured at fine codes {missing}; see {deck.with_suffix('.log')}")
    return {code: found[index] / cycles for index, code in enumerate(codes)}


def alternating_period(corner, range_trim, band, code, start, cycles=40):
    """Mean DCO period while the fine code alternates between code and code + 1 on every efm_clk edge at
    N = 16, from the settled node voltages start and over the same cycles as code_periods."""
    level = corner.vdd / 2
    step = 1 / (RATIO * REFERENCE_HZ) / 50
    stop = 2e-9 + (cycles + 3) / (0.95 * RATIO * REFERENCE_HZ)
    efm_period = phase_model.efm_divide(RATIO) / (RATIO * REFERENCE_HZ)
    sources = {}
    for bit in range(6):
        low, high = code >> bit & 1, (code + 1) >> bit & 1
        points = [f"0 {corner.vdd * low}"]
        if low != high:
            for index in range(1, int(stop / efm_period) + 2):
                old, new = (low, high) if index % 2 else (high, low)
                points.append(f"{index * efm_period:.6g} {corner.vdd * old} {index * efm_period + 50e-12:.6g} {corner.vdd * new}")
        sources[f"fine{bit}"] = f"vfine{bit} fine{bit}_source 0 pwl({' '.join(points)})"
    control = (f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
               f"meas tran period_alternating trig v(xpll.clk) val={level} rise=2 targ v(xpll.clk) val={level} rise={2 + cycles}")
    text = blocks_deck(corner, start_levels(range_trim, band, code << 8), start, control)
    text = re.sub(r"(?m)^v(fine\d) fine\d_source 0 \S+$", lambda match: sources[match[1]], text)
    deck = corner.folder / "alternating.sp"
    deck.write_text(text)
    found = re.findall(r"(?m)^period_alternating\s*=\s*(\S+)", ngspice(deck, deck.with_suffix(".log")))
    if not found:
        raise SimulationError(f"no period measured while the fine code alternates; see {deck.with_suffix('.log')}")
    return float(found[0]) / cycles


def switch_delay_s(alternating_s, low_s, high_s, code, divide):
    """Delay that every fine unit switched in adds to its efm_clk period, from the mean period while code and
    code + 1 alternate on every efm_clk edge against the mean of their static periods (low_s at code)."""
    periods = [alternating_s, low_s, high_s]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in periods):
        raise ValueError(f"periods must be positive and finite, got {periods}")
    if not 0 <= code < 63:
        raise ValueError(f"code must lie in 0..62, got {code}")
    units = phase_model.switched_units(code, code + 1) + phase_model.switched_units(code + 1, code)
    return 2 * divide * (alternating_s - (low_s + high_s) / 2) / units


# eight reference cycles on transistors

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

* the analog blocks start from their settled state at the stored codes, ring nodes included, so the
* ring carries on in phase; the operating point is found with the stored pin levels, and each bridge
* inverts where the pin starts high, so the logic's outputs, all low until its first event, already
* give those levels
{settled_nodes}
{stored_levels}
.options method=trap klu
.control
* the bridges would cut trtol to 1 and add half again as many time steps; the step limit of 50 a
* cycle holds the accuracy, so the analog default is kept
set xtrtol=7
save {vectors}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
set wr_singlescale
wrdata {data} {vectors}
.endc
.end
"""

LOGIC_PINS = ["bias_en", "out_en", "band3", "band2", "band1", "band0", "range1", "range0", "fine5", "fine4", "fine3",
              "fine2", "fine1", "fine0", "p3", "p2", "p1", "p0", "ext", "rstb", "efm_sel1", "efm_sel0", "lock", "ratio_error",
              "filter_bypass"]
PLL_PINS = ["bias_en", "out_en", "band0", "band1", "band2", "band3", "fine0", "fine1", "fine2", "fine3", "fine4", "fine5",
            "range0", "range1", "p0", "p1", "p2", "p3", "ext", "rstb", "efm_sel0", "efm_sel1", "filter_bypass"]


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
alogic [ref_d up_d rst_n_d] [~div_d ~lock_d ~out_en_d filter_bypass_d] settling_cosim
alogic_out [div_d lock_d out_en_d] [div_b lock_b out_en_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise=80p t_fall=80p
xdiv_driver div_b 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
xlock_driver lock_b 0 0 vdd vdd lock_flag sky130_fd_sc_hd__inv_1
xbbpd vdd 0 ref div up bbpd
xload_up up 0 0 vdd vdd load_up sky130_fd_sc_hd__inv_1
xload_ref ref 0 0 vdd vdd load_ref sky130_fd_sc_hd__inv_1
.options method=trap klu
.control
* nothing analog runs between the edges, so the step limit is wide and the truncation error sets the
* steps at the edges; it stays at 200 ps, because at 500 ps rejected steps left the analog time up to
* 70 ps behind the logic
set xtrtol=7
save v(ref) v(div) v(lock_flag)
tran {step:.4g} {stop:.6g} 0 {step:.4g}
set wr_singlescale
wrdata {data} v(ref) v(div) v(lock_flag)
.endc
.end
"""

TRANSISTOR_CYCLES = 8
SETTLING_STEP_S = 200e-12
# the restore path writes the stored state on the third and fourth edges, which a shorter wait would miss
STARTUP_CYCLES = 2
# reference cycles from the end of that wait to the divider's release on the restore path
RELEASE_CYCLES = 9
START_CYCLES = 20
START_MATCH = 1e-3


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


def logic_parameters(state, trim=None):
    """Parameters of both co-simulation wrappers for the stored state; trim is the gain trim's count."""
    range_trim, band, word = state
    parameters = {"RATIO": RATIO, "PRESET_BAND": band, "PRESET_RANGE": range_trim, "PRESET_WORD": word}
    if trim is not None:
        parameters["PRESET_TRIM"] = int(trim)
    return parameters


def transistor_run(corner, state, settled, stop, vectors, name, trim=None):
    """The whole transistor deck from the settled state of its analog blocks, the divider released late."""
    range_trim, band, word = state
    levels = start_levels(range_trim, band, word)
    mask = int("".join(str(levels[pin]) for pin in LOGIC_PINS), 2)
    vvp = compile_logic(corner, "pll_logic_cosim", "logic.vvp",
                        logic_parameters(state, trim) | {"STARTUP_CYCLES": STARTUP_CYCLES, "START_LEVELS": mask})
    period = 1 / REFERENCE_HZ
    step = 1 / (RATIO * REFERENCE_HZ) / 50
    stored = "\n".join(f".ic v({pin})={corner.vdd * level}" for pin, level in levels.items() if pin in PLL_PINS)
    nodes = "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(settled.items()))
    deck = corner.folder / f"{name}.sp"
    deck.write_text(TRANSISTOR_DECK.format(ratio=RATIO, includes=corner.includes(), top=ROOT / "spice/pll.spice", vvp=vvp.name,
                                           settled_nodes=nodes, stored_levels=stored, half=period / 2 - 100e-12, period=period,
                                           step=step, stop=stop, vectors=" ".join(vectors.values()), data=f"{name}.dat",
                                           **logic_netlist(levels)))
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


def transistor_figures(waves, vdd, expected_step_s, settled_hz):
    """Count, correction sign, start frequency, divider timing and power from the short transistor run."""
    time, level = waves["time"], vdd / 2
    release = measure.crossings(time, waves["rstb"], level, "rise")[0]
    clk = measure.crossings(time, waves["clk"], level, "rise")
    held = clk[clk < release]
    if len(held) < 2 * START_CYCLES + 2:
        raise ValueError(f"only {len(held)} clk edges before the release")
    start_hz = measure.frequency_hz(held[:START_CYCLES + 1])
    release_hz = measure.frequency_hz(held[-START_CYCLES - 1:])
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
            "power_mw": power * 1e3, "start_hz": start_hz, "release_hz": release_hz,
            "start_right": bool(abs(start_hz / settled_hz - 1) < START_MATCH)}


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


def settling_run(corner, state, periods, divider, trim=None):
    (corner.folder / "dco_periods.txt").write_text("".join(f"{period * 1e9:.9f}\n" for period in period_table(periods)))
    parameters = logic_parameters(state, trim) | {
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
    # a reversal delays an input of the logic, which the adc bridges already sample up to one step late
    reversals = time_reversals_s(ngspice(deck, corner.folder / "settling.log"))
    if len(reversals) and reversals.max() > SETTLING_STEP_S:
        raise SimulationError(f"the analog time stepped {reversals.max() * 1e12:.1f} ps back behind the logic in the settling run, "
                              f"more than the {SETTLING_STEP_S * 1e12:.0f} ps step limit")
    waves = read_columns(corner.folder / "settling.dat", ["ref", "div", "lock_flag"])
    edges = read_numbers(corner.folder / "clk_edges.txt", 1)[:, 0] * 1e-9
    return waves, edges, reversals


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


def read_words(folder):
    """The settling run's words.txt: time in seconds, word, lock and up at every reference edge.

    The logic's outputs are unknown (x) until its reset ends, so leading rows that hold an x are
    dropped; an x after the first whole row fails.
    """
    path = folder / "words.txt"
    if not path.is_file():
        raise SimulationError(f"the settling run wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 4:
            raise SimulationError(f"{path.name}:{number} holds {len(fields)} fields, expected 4")
        if not rows and any(field.lower() in ("x", "z") for field in fields[1:]):
            continue
        try:
            rows.append([float(fields[0]), *(int(field) for field in fields[1:])])
        except ValueError:
            raise SimulationError(f"{path.name}:{number} cannot be read: {line.strip()!r}") from None
    if len(rows) < 3:
        raise SimulationError(f"{path.name} holds {len(rows)} readable rows")
    table = np.array(rows)
    return {"time_s": table[:, 0] * 1e-9, "word": table[:, 1].astype(int), "lock": table[:, 2].astype(int),
            "up": table[:, 3].astype(int)}


def stored_report(corner, stored, report):
    word, periods = stored["word"], stored["periods"]
    report.append(f"corner {corner.name}: range {stored['range']}, band {stored['band']}, word {word} ({word / 256:.3f}), "
                  f"{stored['hz_per_code'] / 1e6:.3f} MHz a fine code")
    report.append(f"analog blocks settled at fine {stored['estimate']}: clk {stored['estimate_hz'] / 1e6:.4f} MHz")
    report.append("fine code periods from the settled state: "
                  + ", ".join(f"{code} {1e-6 / period:.4f} MHz" for code, period in sorted(periods.items())))
    tail = stored["tail"]
    settled_hz = measure.frequency_hz(tail)
    half = len(tail) // 2
    drift = measure.frequency_hz(tail[half:]) / measure.frequency_hz(tail[:half + 1]) - 1
    report.append(f"analog blocks at the stored codes: clk {settled_hz / 1e6:.4f} MHz over the last {BLOCKS_TAIL_S * 1e9:.0f} ns, "
                  f"{drift * 1e6:+.0f} ppm from the first half of that to the second")
    return settled_hz


def progress(corner, name, event, wall_s, cpu_s):
    """One line on stderr as a process of the bench starts or ends, flushed at once, so make loop shows it."""
    print(f"loop bench, {corner.name}: {name} {event}, {wall_s:.0f} s wall, {cpu_s:.0f} s cpu", file=sys.stderr, flush=True)


def own_cpu_s():
    used = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime + children_cpu_s()


def run_stage(corner, name):
    """Run one stage of the loop bench in a process of its own and return what it left."""
    result = corner.folder / f"loop_{name}.pkl"
    result.unlink(missing_ok=True)
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    began = time.monotonic()
    progress(corner, name, "starts", 0, 0)
    done = subprocess.run([sys.executable, "-m", "model.loop_bench", "stage", name], env=environment,
                          capture_output=True, text=True)
    if done.returncode or not result.is_file():
        progress(corner, name, "failed", time.monotonic() - began, 0)
        raise SimulationError(f"the {name} run failed: {(done.stderr or done.stdout).strip()[-600:]}")
    with open(result, "rb") as stream:
        stage = pickle.load(stream)
    progress(corner, name, "ends", time.monotonic() - began, stage["cpu_s"])
    return stage


def stage_main(name):
    """One heavy run of the loop bench, from the state that the search left in the run folder."""
    corner = Corner.from_environment()
    with open(corner.folder / "loop_state.pkl", "rb") as stream:
        inputs = pickle.load(stream)
    stored, state, trim = inputs["stored"], inputs["state"], inputs["trim"]
    if name == "transistor":
        stop = (STARTUP_CYCLES + RELEASE_CYCLES + TRANSISTOR_CYCLES) / REFERENCE_HZ
        waves = transistor_run(corner, state, stored["settled"], stop, SHORT_VECTORS, "transistor", trim)
        result = transistor_figures(waves, corner.vdd, inputs["expected_step"], inputs["settled_hz"])
    elif name == "settling":
        with open(corner.folder / "loop_transistor.pkl", "rb") as stream:
            short = pickle.load(stream)
        waves, edges, reversals = settling_run(corner, state, stored["table"], short, trim)
        result = {"settle": figures(waves, edges, corner.vdd), "edges": edges, "reversals": reversals}
    else:
        raise SimulationError(f"no stage {name}")
    result |= {"cpu_s": own_cpu_s(), "deck_cpu_s": dict(CPU_SECONDS)}
    partial = corner.folder / f"loop_{name}.part"
    with open(partial, "wb") as stream:
        pickle.dump(result, stream)
    partial.replace(corner.folder / f"loop_{name}.pkl")


def closed_loop(corner, report):
    """Both runs of the loop bench at the corner, their figures, and the data that the model comparison
    and the lock-transient plot read.

    The eight-cycle transistor run and the settling run each run in a process of their own. The settling
    run takes the divider's timing from the transistor run, so it starts when that run ends.
    """
    began = time.monotonic()
    progress(corner, "search", "starts", 0, own_cpu_s())
    stored = stored_state(corner, RATIO * REFERENCE_HZ)
    state = (stored["range"], stored["band"], stored["word"])
    hz_per_code = stored["hz_per_code"]
    settled_hz = stored_report(corner, stored, report)
    code = stored["word"] >> 8
    if code + 1 not in stored["periods"] or code not in stored["periods"]:
        raise SimulationError(f"no static period at fine {code} or {code + 1}")
    alternating = alternating_period(corner, stored["range"], stored["band"], code, stored["settled"])
    low, high = stored["periods"][code], stored["periods"][code + 1]
    switch_s = switch_delay_s(alternating, low, high, code, phase_model.efm_divide(RATIO))
    report.append(f"fine {code} and {code + 1} alternating on every efm_clk edge: {1e-6 / alternating:.4f} MHz, "
                  f"{(2 * alternating / (low + high) - 1) * 100:+.3f} % in period against their static mean, "
                  f"{switch_s * 1e15:.1f} fs a fine unit switched in")
    trim = logic_mirror.trim_count(hz_per_code, RATIO)
    steps = logic_mirror.trimmed_steps(trim, RATIO)
    report.append(f"gain trim count {trim}: slew {steps.slew}, crossover rule's tracking step {steps.track}")

    expected_step = steps.slew / 256 * hz_per_code / (RATIO * REFERENCE_HZ) / REFERENCE_HZ
    with open(corner.folder / "loop_state.pkl", "wb") as stream:
        pickle.dump({"stored": stored, "state": state, "trim": trim, "expected_step": expected_step,
                     "settled_hz": settled_hz}, stream)
    process_cpu = {"search": own_cpu_s()}
    progress(corner, "search", "ends", time.monotonic() - began, process_cpu["search"])

    short = run_stage(corner, "transistor")
    process_cpu["transistor"] = short["cpu_s"]
    CPU_SECONDS.update(short["deck_cpu_s"])
    report.append(f"transistor run: clk {short['start_hz'] / 1e6:.4f} MHz over its first {START_CYCLES} cycles "
                  f"({(short['start_hz'] / settled_hz - 1) * 100:+.3f} % from the settled blocks, limit "
                  f"{START_MATCH * 100:.1f} %), {short['release_hz'] / 1e6:.4f} MHz over the {START_CYCLES} before the release")
    report.append(f"transistor run: clk edges a div period {short['counts']}, detector error "
                  f"{np.round(short['errors_ps'], 1).tolist()} ps, expected step {expected_step * 1e12:.0f} ps, "
                  f"first div after {short['first_edges']} clk edges, delay {short['div_delay_s'] * 1e12:.0f} ps, "
                  f"high for {short['high_edges']} edges, power {short['power_mw']:.3f} mW")

    settling = run_stage(corner, "settling")
    process_cpu["settling"] = settling["cpu_s"]
    CPU_SECONDS.update(settling["deck_cpu_s"])
    settle, edges, reversals = settling["settle"], settling["edges"], settling["reversals"]
    report.append(f"settling run: {len(reversals)} time reversals behind the logic, the largest "
                  f"{reversals.max() * 1e12 if len(reversals) else 0:.1f} ps (limit {SETTLING_STEP_S * 1e12:.0f} ps)")
    report.append(f"settling run: lock at {settle['lock_us']:.3f} us, {settle['frequency_mhz']:.4f} MHz over the window, "
                  f"TIE {settle['tie_pp_ps']:.2f} ps, detector error in 8-cycle means "
                  f"{np.round(measure.block_means(settle['errors_ps'], 8), 1).tolist()} ps")
    report.append("cpu time by process: " + ", ".join(f"{name} {seconds / 60:.2f} minutes" for name, seconds in process_cpu.items()))

    locked = settle["locked"] and short["count_right"] and short["sign_right"] and short["start_right"]
    return {"locked": int(locked), "tie_pp_ps": settle["tie_pp_ps"], "power_mw": short["power_mw"],
            "hz_per_code": hz_per_code, "settled_hz": settled_hz,
            "comparison": {"errors_s": short["errors_ps"] * 1e-12, "word": stored["word"], "periods_s": dict(stored["periods"]),
                           "ratio": RATIO, "steps": steps, "first_error_s": short["errors_ps"][0] * 1e-12,
                           "switch_s": switch_s},
            "words": read_words(corner.folder), "edges_s": edges}


def whole_loop(corner, report):
    """The whole transistor deck for the full run, from the same settled state."""
    began = time.monotonic()
    progress(corner, "search", "starts", 0, own_cpu_s())
    stored = stored_state(corner, RATIO * REFERENCE_HZ)
    state = (stored["range"], stored["band"], stored["word"])
    stored_report(corner, stored, report)
    trim = logic_mirror.trim_count(stored["hz_per_code"], RATIO)
    progress(corner, "search", "ends", time.monotonic() - began, own_cpu_s())
    progress(corner, "whole run", "starts", time.monotonic() - began, own_cpu_s())
    whole = whole_run_figures(transistor_run(corner, state, stored["settled"], STOP_S, LONG_VECTORS, "whole", trim), corner.vdd)
    progress(corner, "whole run", "ends", time.monotonic() - began, own_cpu_s())
    report.append(f"whole transistor run: lock at {whole['lock_us']:.3f} us, {whole['frequency_mhz']:.4f} MHz over the window, "
                  f"TIE {whole['tie_pp_ps']:.2f} ps, power {whole['power_mw']:.3f} mW, detector error in 8-cycle means "
                  f"{np.round(measure.block_means(whole['errors_ps'], 8), 1).tolist()} ps")
    return whole


def main(mode):
    corner = Corner.from_environment()
    kit_cells(KIT_CELLS, corner.folder / "kit_cells.spice")
    report = []
    try:
        if mode == "loop":
            run = closed_loop(corner, report)
            agreement, model_errors = compare.step_error_pct(**run["comparison"])
            report.append(f"model from the transistor run's state: detector error {np.round(model_errors * 1e12, 1).tolist()} ps")
            print(f"step_error_pct = {agreement:.3f}")
        else:
            run = whole_loop(corner, report)
        print(f"locked = {run['locked']}")
        print(f"tie_pp_ps = {run['tie_pp_ps']:.3f}")
        print(f"power_mw = {run['power_mw']:.4f}")
    finally:
        for name, seconds in CPU_SECONDS.items():
            report.append(f"cpu time of {name}: {seconds / 60:.2f} minutes")
        report.append(f"cpu time of the simulations: {children_cpu_s() / 60:.1f} minutes")
        (corner.folder / "loop_report.txt").write_text("\n".join(report) + "\n")
        print("\n".join(report), file=sys.stderr)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "stage":
            stage_main(sys.argv[2])
        else:
            main(sys.argv[1] if len(sys.argv) > 1 else "loop")
    except (SimulationError, ValueError) as error:
        sys.exit(f"loop bench failed: {error}")
