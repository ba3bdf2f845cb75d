"""Stand-in for the logic mirror, built on today's filter and lock detector of model/loop_model.py.

It offers the interface of model/logic_mirror.py (Steps, trimmed_steps, trim_count, LoopLogic) so that
the phase-domain model can run before the mirror exists. It is not held to the RTL.
"""

import math
from dataclasses import dataclass

from model.loop_model import F_REF, Filter, Gains, LockDetector

T_REF = 1 / F_REF
TRIM_CYCLES = 128
TRIM_DIVIDE = 4
TRIM_SPAN = 32

# acquisition step of 256 ps a cycle and a tracking step of 1/9.7 of the expected sigma, which puts the
# closed loop's -3 dB point near 1 MHz with the loop's delay
ACQUISITION_STEP_S = 256e-12
BANDWIDTH_FACTOR = 9.7
DITHER_SIGMA_SHARE = 0.41
INTEGRAL_SHARE = 8

# The DCO's share of sigma is set to 60 ps, not the plan's 5.5 ps, because the flicker noise estimated
# at tt wanders the frequency by about 0.03 %, and smaller tracking steps lose lock to it.
DCO_SIGMA_S = 60e-12


@dataclass(frozen=True)
class Steps:
    kp_acq: int
    kp_track: int
    ki: int


def trim_count(hz_per_code, ratio):
    """Count difference of efm_clk at /4 between fine 48 and 16 over the trim's 128 reference cycles."""
    if not (hz_per_code > 0 and math.isfinite(hz_per_code)):
        raise ValueError(f"DCO gain must be positive, got {hz_per_code!r}")
    if ratio not in range(8, 17):
        raise ValueError(f"ratio {ratio!r} outside 8..16")
    return int(round(hz_per_code * TRIM_SPAN / TRIM_DIVIDE * TRIM_CYCLES * T_REF))


def trimmed_steps(count, ratio):
    if count < 1:
        raise ValueError(f"trim count {count!r} must be positive")
    if ratio not in range(8, 17):
        raise ValueError(f"ratio {ratio!r} outside 8..16")
    hz_per_code = count * TRIM_DIVIDE / (TRIM_SPAN * TRIM_CYCLES * T_REF)
    frequency = ratio * F_REF
    unit_s = hz_per_code / 256 / frequency * T_REF
    efm_period = (2 if ratio <= 12 else 3) / frequency
    dither_sigma = DITHER_SIGMA_SHARE * hz_per_code / frequency * efm_period
    sigma = math.hypot(dither_sigma, DCO_SIGMA_S)
    kp_track = max(1, int(round(sigma / BANDWIDTH_FACTOR / unit_s)))
    kp_acq = min(2047, int(round(ACQUISITION_STEP_S / unit_s)))
    return Steps(kp_acq=kp_acq, kp_track=kp_track, ki=max(1, int(round(kp_track * 256 / INTEGRAL_SHARE))))


class LoopLogic:
    """One reference edge a step: the filter's decision, then the lock detector's window."""

    def __init__(self, steps, word, ratio):
        self.steps = steps
        self.ratio = ratio
        self.filter = Filter(Gains(kp_acq=steps.kp_acq, kp_track=steps.kp_track, ki=steps.ki), int(word))
        self.detector = LockDetector(ratio)
        self.lock = False

    def start(self, gentle=False):
        self.filter.restart()
        if gentle:
            self.filter.kp_now = max(self.steps.kp_track, self.steps.kp_acq >> 2)
        self.detector = LockDetector(self.ratio)
        self.lock = False

    def step(self, up, efm_count):
        word = self.filter.update(bool(up))
        event = self.detector.update(bool(up), int(efm_count), word)
        if event == "clear":
            self.filter.restart()
        self.lock = self.detector.locked
        return word

    @property
    def word(self):
        return self.filter.word

    @property
    def tracking(self):
        return self.filter.tracking
