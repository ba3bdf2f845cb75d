import numpy as np

from model import efm, measure, phase_model
from model.loop_model import F_REF, FRACTION_BITS, closed_loop_response, efm_divide

CYCLE = (efm.PRODUCT_MODULUS - efm.PRODUCT_A) ** efm.PRODUCT_ORDER
T_REF = 1 / F_REF


def phase_tones(deviation_s, step_s, carrier_hz):
    """Offsets and levels (dBc) of the tones of a periodic time deviation sampled every step_s over one whole cycle.

    A phase modulation of peak a radians at one offset gives a sideband of a/2 on each side.
    """
    deviation = np.asarray(deviation_s, dtype=float)
    if deviation.ndim != 1 or deviation.size < 8 or not np.all(np.isfinite(deviation)):
        raise ValueError("the deviation needs at least eight finite samples")
    if not (step_s > 0 and carrier_hz > 0):
        raise ValueError("the step and the carrier must be positive")
    phase = 2 * np.pi * carrier_hz * (deviation - deviation.mean())
    spectrum = np.fft.rfft(phase) / deviation.size
    offsets = np.fft.rfftfreq(deviation.size, step_s)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.abs(spectrum))
    return offsets[1:], levels[1:]


def dither_deviation(periods, word, ratio):
    """Time deviation of the DCO's edges at every efm_clk edge over one whole modulator cycle, for a held word."""
    d = efm_divide(ratio)
    frac = word & 0xFF
    dither = efm.product_dither(np.full(2 * CYCLE + 8, frac))[CYCLE + 8:]
    codes = np.clip((word >> FRACTION_BITS) + dither, 0, 63)
    durations = d * np.asarray(periods)[codes]
    return np.cumsum(durations - durations.mean()), durations.mean()


def largest_tone(periods, whole, ratio, loop, span_hz=1e6, fractions=range(256)):
    """Largest dither tone within span_hz of the carrier over the given fractions, after the loop's high pass."""
    best = (-np.inf, None, None)
    for frac in fractions:
        deviation, step = dither_deviation(periods, (whole << FRACTION_BITS) | frac, ratio)
        offsets, levels = phase_tones(deviation, step, ratio * F_REF)
        inside = offsets <= span_hz
        if not inside.any():
            raise ValueError("no tone bin falls within the span")
        suppression = np.abs(1 - closed_loop_response(offsets[inside], loop["beta_s"], loop["alpha_s"], loop["sigma_s"],
                                                      loop["sync_fraction"]))
        shaped = levels[inside] + 20 * np.log10(np.maximum(suppression, 1e-12))
        index = int(np.argmax(shaped))
        if shaped[index] > best[0]:
            best = (float(shaped[index]), frac, float(offsets[inside][index]))
    return best


def tie_over_fractions(periods, ratio, logic_factory, shares, fractions, stop_s=12e-6, window_s=8e-6, response=None):
    """Noiseless closed-loop TIE for each settled fraction, the band shifted so that the target sits on that fraction."""
    target = ratio * F_REF
    base = phase_model.solved_word(periods, shares, target)
    results = {}
    for frac in fractions:
        word = (base & ~0xFF) | frac
        _, means = phase_model.mean_periods(periods, shares)
        scale = means[word - phase_model.WORD_MIN] * target
        scaled = np.asarray(periods) / scale
        logic = logic_factory(word)
        logic.start()
        run = phase_model.simulate(scaled, ratio, logic, 0.0, stop_s, response=response)
        edges = run.dco_edges()
        edges = edges[(edges > stop_s - window_s) & (edges < stop_s)]
        results[frac] = measure.tie_pp_s(edges, period=1 / target)
    return results
