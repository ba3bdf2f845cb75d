import math
from dataclasses import dataclass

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


@dataclass(frozen=True)
class Spectrum:
    """One-sided fractional-frequency density of the DCO, S_y(f) in 1/Hz.

    white is the stages' own noise, flat, and shared the part that every stage sees at the given
    frequencies. The shared part is interpolated in log-log between its points and continued beyond
    them with the slope of the end segment. A single point is continued as 1/f.
    """
    white: float
    frequencies: tuple
    shared: tuple

    def __post_init__(self):
        f, s = np.asarray(self.frequencies, dtype=float), np.asarray(self.shared, dtype=float)
        if f.ndim != 1 or f.size < 1 or f.size != s.size:
            raise ValueError("the shared noise needs one density at each of at least one frequency")
        if np.any(f <= 0) or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(f)):
            raise ValueError("noise frequencies must be positive and rise")
        if np.any(s < 0) or not np.all(np.isfinite(s)) or not (self.white >= 0 and math.isfinite(self.white)):
            raise ValueError("noise densities must be finite and not negative")

    @classmethod
    def flicker(cls, white, h, frequencies=(1e4, 1e5, 1e6, 1e7)):
        return cls(float(white), tuple(frequencies), tuple(h / f for f in frequencies))

    def shared_density(self, frequencies_hz):
        f = np.asarray(frequencies_hz, dtype=float)
        if np.any(f <= 0):
            raise ValueError("the density is defined at positive frequencies only")
        points = np.log(np.asarray(self.frequencies, dtype=float))
        shared = np.asarray(self.shared, dtype=float)
        if not np.any(shared > 0):
            return np.zeros_like(f)
        # a point without excess sits far below the others, so the log stays finite and the segment falls steeply
        levels = np.log(np.maximum(shared, SHARED_FLOOR * shared.max()))
        x = np.log(f)
        if points.size == 1:
            return np.exp(levels[0] - (x - points[0]))
        low_slope = (levels[1] - levels[0]) / (points[1] - points[0])
        high_slope = (levels[-1] - levels[-2]) / (points[-1] - points[-2])
        inside = np.interp(x, points, levels)
        below = levels[0] + low_slope * (x - points[0])
        above = levels[-1] + high_slope * (x - points[-1])
        return np.exp(np.where(x < points[0], below, np.where(x > points[-1], above, inside)))

    def density(self, frequencies_hz):
        return self.white + self.shared_density(frequencies_hz)

    def scaled(self, factor):
        return Spectrum(self.white, self.frequencies, tuple(factor * value for value in self.shared))

    def as_dict(self):
        return {"white": self.white, "frequencies": list(self.frequencies), "shared": list(self.shared)}


SHARED_FLOOR = 1e-9


PATHS = ("own", "shared", "vreg")


def dco_noise_by_path(sensitivity, samples, grid_points=200, stages=3):
    """The DCO's fractional-frequency noise by path from ring1's impulse sensitivity and the current noise
    into ring1 at phases of the cycle.

    sensitivity is (phases, s/C) of ring1; samples holds "phases", "frequencies" and, for each path of
    PATHS, the density in A^2/Hz at each frequency for each phase. The densities are interpolated over
    the cycle. The stage's own noise at the highest frequency is white and folds from every harmonic, so
    it adds as the mean of g^2 S over the cycle and in power over the stages. Its excess at lower
    frequencies is slow, so it adds in amplitude over the cycle and in power over the stages. The shared
    lines and `vreg` move the three stages together, so at every frequency they add in amplitude over
    the cycle and over the stages. Every path pushes the edge that is under way, so |g| weights the
    amplitude. Returns {path: Spectrum} and the total Spectrum.
    """
    frequencies = np.asarray(samples["frequencies"], dtype=float)
    phases = np.asarray(samples["phases"], dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the ring noise needs at least two rising frequencies")
    if phases.ndim != 1 or phases.size < 4 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise ValueError("the ring noise needs at least four phases rising within one cycle")
    grid = np.arange(grid_points) / grid_points
    g = np.abs(periodic_interp(*sensitivity, grid))
    cycle = {}
    for path in PATHS:
        density = np.asarray(samples[path], dtype=float)
        if density.shape != (phases.size, frequencies.size):
            raise ValueError(f"the {path} noise needs a density at each of {frequencies.size} frequencies for every phase")
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise ValueError(f"the {path} noise densities must be finite and not negative")
        cycle[path] = np.array([periodic_interp(phases, density[:, k], grid) for k in range(frequencies.size)])

    own = cycle["own"]
    white = stages * float(np.mean(g ** 2 * own[-1]))
    excess = [stages * float(np.mean(g * np.sqrt(np.maximum(own[k] - own[-1], 0)))) ** 2 for k in range(frequencies.size)]
    paths = {"own": Spectrum(white, tuple(frequencies), tuple(excess))}
    for path in ("shared", "vreg"):
        amplitude = [float(stages * np.mean(g * np.sqrt(cycle[path][k]))) ** 2 for k in range(frequencies.size)]
        paths[path] = Spectrum(0.0, tuple(frequencies), tuple(amplitude))
    total = Spectrum(white, tuple(frequencies), tuple(sum(paths[path].shared[k] for path in PATHS)
                                                      for k in range(frequencies.size)))
    return paths, total


def single_sideband_dbc(spectrum, carrier_hz, offsets_hz):
    offsets = np.asarray(offsets_hz, dtype=float)
    time_density = spectrum.density(offsets) / (2 * np.pi * offsets) ** 2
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
    dco: the DCO's Spectrum.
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
        "dco_thermal": dco.white * integrator * high_pass,
        "dco_flicker": dco.shared_density(f) * integrator * high_pass,
        "bang_bang": 2 * sigma ** 2 * (math.pi / 2 - 1) * T_REF * low_pass,
        "modulator": (shaped + raised) * high_pass,
        "reference": np.full_like(f, reference) * low_pass,
        "detector": 2 * detector_s ** 2 * T_REF * low_pass,
    }
    rms = {name: integrate(f, density) for name, density in densities.items()}
    rms["total"] = math.sqrt(sum(value ** 2 for value in rms.values()))
    return f, densities, rms
