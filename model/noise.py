import math

import numpy as np

from model import price
from model.loop_model import F_REF, closed_loop_response

T_REF = 1 / F_REF
BAND_S = (10e3, 20e6)
REFERENCE_DBC = -150.0
SOURCES = ("dco_thermal", "dco_flicker", "bang_bang", "modulator", "reference", "detector")


def periodic_interp(phases, values, grid):
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.size < 4 or phases.size != values.size:
        raise ValueError("the sensitivity needs at least four phases with one value each")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise ValueError("phases must rise within one period")
    return np.interp(grid, phases, values, period=1.0)


def dco_frequency_noise(sensitivity, cycle, node_noise, stages=3):
    """White level and flicker coefficient of the DCO's one-sided fractional-frequency noise.

    sensitivity is (phases, s/C) of ring1, cycle maps the phase to the ring3 voltage that biases ring1's
    stage, and node_noise gives the current noise into ring1 at 10 kHz and 100 MHz for levels of ring3.
    White noise adds as the mean square of the sensitivity times the density over the cycle, flicker as
    the square of the mean of the sensitivity times the amplitude. The stages are taken as equal. White
    noise comes from each stage's own devices and adds in power over the stages, while flicker comes
    from the bias block and the regulator, which every stage shares, and adds in amplitude.
    """
    grid = np.asarray(cycle["phase"], dtype=float)
    g = periodic_interp(*sensitivity, grid)
    levels = np.array(sorted(node_noise))
    if levels.size < 3:
        raise ValueError("node noise needs at least three bias levels")
    low = np.array([node_noise[level][0] for level in levels])
    high = np.array([node_noise[level][1] for level in levels])
    if np.any(low < 0) or np.any(high < 0) or not np.all(np.isfinite(low + high)):
        raise ValueError("node noise densities must be finite and not negative")
    bias = np.clip(np.asarray(cycle["ring3"], dtype=float), levels[0], levels[-1])
    white_density = np.interp(bias, levels, high)
    flicker_density = np.maximum(np.interp(bias, levels, low) - white_density, 0) * 1e4
    white = stages * float(np.mean(g ** 2 * white_density))
    flicker = float(stages * np.mean(g * np.sqrt(flicker_density))) ** 2
    return white, flicker


def single_sideband_dbc(white, flicker, carrier_hz, offsets_hz):
    offsets = np.asarray(offsets_hz, dtype=float)
    time_density = (white + flicker / offsets) / (2 * np.pi * offsets) ** 2
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * time_density / 2)


def integrate(frequencies_hz, density):
    """Rms of a one-sided density over its frequency grid, trapezoidal on the grid given."""
    f, s = np.asarray(frequencies_hz, dtype=float), np.asarray(density, dtype=float)
    if f.size < 2 or f.size != s.size:
        raise ValueError("the density needs a frequency for every value and at least two")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise ValueError("a density must be finite and not negative")
    return math.sqrt(float(np.trapezoid(s, f)))


def jitter_by_source(loop, dco, modulator, detector_s, points=2000):
    """Time-error densities at the output (s^2/Hz, one-sided) by source, and their rms from 10 kHz to 20 MHz.

    loop: beta_s, alpha_s, sigma_s, sync_fraction of the linearized loop at the ratio.
    dco: white and flicker fractional-frequency noise.
    modulator: lsb (fractional frequency of one fine code), efm_period_s, and cubic, level (for the floor).
    """
    f = np.logspace(math.log10(BAND_S[0]), math.log10(BAND_S[1]), points)
    closed = closed_loop_response(f, loop["beta_s"], loop["alpha_s"], loop["sigma_s"], loop["sync_fraction"])
    low_pass = np.abs(closed) ** 2
    high_pass = np.abs(1 - closed) ** 2
    integrator = 1 / (2 * np.pi * f) ** 2

    t_efm = modulator["efm_period_s"]
    shaped = (modulator["lsb"] * t_efm) ** 2 / 12 * 4 * np.sin(np.pi * f * t_efm) ** 2 * 2 * t_efm
    floor = price.raised_floor(*modulator["cubic"], modulator["level"], 6, order=2)
    raised = 2 * max(floor, 0.0) * modulator["half_span"] ** 2 * t_efm * integrator

    reference = 2 * 10 ** (REFERENCE_DBC / 10) / (2 * np.pi * F_REF) ** 2
    sigma = loop["sigma_s"]
    densities = {
        "dco_thermal": dco["white"] * integrator * high_pass,
        "dco_flicker": dco["flicker"] / f * integrator * high_pass,
        "bang_bang": 2 * sigma ** 2 * (math.pi / 2 - 1) * T_REF * low_pass,
        "modulator": (shaped + raised) * high_pass,
        "reference": np.full_like(f, reference) * low_pass,
        "detector": 2 * detector_s ** 2 * T_REF * low_pass,
    }
    rms = {name: integrate(f, density) for name, density in densities.items()}
    rms["total"] = math.sqrt(sum(value ** 2 for value in rms.values()))
    return f, densities, rms
