"""Bit-exact mirror of the reference-domain loop logic: filter, lock detector and gain trim arithmetic.

tests/test_logic_mirror.py runs the same decisions through rtl/pll_logic's core in Icarus and
through LoopLogic, and compares the word and the lock flag on every reference edge.
"""

import math
from dataclasses import dataclass

F_REF = 40e6
T_REF = 1 / F_REF

WORD_BITS = 14
FRACTION_BITS = 8
INTEGRAL_BITS = 22
WORD_MIN = 1 << FRACTION_BITS
WORD_MAX = (61 << FRACTION_BITS) | 0xFF
INTEGRAL_MAX = (1 << INTEGRAL_BITS) - 1
RATIOS = range(8, 17)

# acquisition schedule
BLIND_CYCLES = 1
GEAR_CYCLES = 8
GEAR_CROSSINGS = 2
GEAR_HOLD = 3
GEAR_INTEGRAL_SHIFT = 4
SLEW_PS = 256
GENTLE_PS = 64

# lock detector
WINDOW = 32
GOOD_LOW, GOOD_HIGH = 8, 24
HOLD_LOW, HOLD_HIGH = 4, 28
RUN_LIMIT = 16
GOOD_WINDOWS = 2
FREQUENCY_MISS = 2
COUNT_BITS = 10
COUNT_DELAY = 2

# gain trim
TRIM_CYCLES = 128
TRIM_LOW_CODE, TRIM_HIGH_CODE = 16, 48
TRIM_DIVIDE = 4
TRIM_MIN, TRIM_MAX = 8, 63
RECIPROCAL_BITS = 16
STEP_WIDTH = 12
TRACK_MIN = 1

# rms time error at the detector behind the tracking step: modulator share at the typical
# fine LSB (4.4 ps at N = 16, proportional to the modulator period) and the DCO's own share
MODULATOR_SIGMA_S = 4.4e-12
MODULATOR_SIGMA_PERIOD_S = 3 / 640e6
DCO_SIGMA_S = 5.5e-12
BANDWIDTH_PER_BETA_OVER_SIGMA_HZ = 5.1e6
BANDWIDTH_HZ = 1e6

# loop-gain trim
STEP_FRACTION_BITS = 4
STEP_BITS = 12
TRIM_LAGS = (4, 5, 6, 7)
LFSR_BITS = 23
LFSR_TAPS = (23, 18)
LFSR_SEED = 0x1F35A7
LOOP_GAIN_BITS = 10
LOOP_GAIN = 88


@dataclass(frozen=True)
class TrimMode:
    """Sequence amplitude in word units, window in reference cycles and step shift of one trim mode."""
    amplitude: int
    window: int
    shift: int

    @property
    def threshold(self):
        """Correlation sum that a loop gain of LOOP_GAIN / 2**LOOP_GAIN_BITS a cycle gives over one window."""
        return (LOOP_GAIN * len(TRIM_LAGS) * self.amplitude * self.window) >> LOOP_GAIN_BITS


TRACK_TRIM = TrimMode(amplitude=1, window=1 << 18, shift=5)
CALIBRATION_TRIM = TrimMode(amplitude=4, window=1 << 12, shift=4)
CALIBRATION_WINDOWS = 24
COARSE_WINDOWS = 8
COARSE_SHIFT = 3


def efm_divide(ratio):
    return 2 if ratio <= 12 else 3


def efm_period_s(ratio):
    return efm_divide(ratio) / (ratio * F_REF)


def tracking_beta_s(ratio):
    """Proportional step in seconds a reference period that gives the target bandwidth at this ratio."""
    modulator = MODULATOR_SIGMA_S * efm_period_s(ratio) / MODULATOR_SIGMA_PERIOD_S
    sigma = math.hypot(modulator, DCO_SIGMA_S)
    return sigma * BANDWIDTH_HZ / BANDWIDTH_PER_BETA_OVER_SIGMA_HZ


SLEW_UNIT = round(SLEW_PS * 1e-12 / T_REF * (1 << 18))
TRACK_FRACTION = {n: round(tracking_beta_s(n) / (SLEW_PS * 1e-12) * (1 << 16)) for n in RATIOS}
RECIPROCAL = {count: ((1 << RECIPROCAL_BITS) + count // 2) // count for count in range(TRIM_MIN, TRIM_MAX + 1)}


@dataclass(frozen=True)
class Steps:
    """Proportional steps of one ratio in word LSBs, the tracking step by the crossover rule, and the clamped
    trim count they come from."""
    slew: int
    gentle: int
    track: int
    count: int


def trim_count(hz_per_code, ratio):
    """Count difference the trim reads between fine 48 and 16 over 128 cycles at /4, for a fine gain of hz_per_code."""
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio} outside 8..16")
    if not hz_per_code > 0:
        raise ValueError("the fine gain must be positive")
    cycles = TRIM_CYCLES * (TRIM_HIGH_CODE - TRIM_LOW_CODE) * hz_per_code / (TRIM_DIVIDE * F_REF)
    return int(math.floor(cycles + 0.5))


def trimmed_steps(trim_count, ratio):
    """Steps the logic derives from a trim count at a ratio (counts outside 8..63 are clamped).

    The slew is 256 ps a reference period, SLEW_UNIT * N / count word units, the gentle step a
    quarter of it, and the tracking step the crossover rule's share of the slew, where the loop-gain trim starts.
    """
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio} outside 8..16")
    count = min(max(int(trim_count), TRIM_MIN), TRIM_MAX)
    slew = min((SLEW_UNIT * ratio * RECIPROCAL[count] + (1 << 15)) >> 16, (1 << STEP_WIDTH) - 1)
    track = max((slew * TRACK_FRACTION[ratio] + (1 << 15)) >> 16, TRACK_MIN)
    return Steps(slew=slew, gentle=slew >> 2, track=track, count=count)


class GainTrim:
    """Loop-gain trim: a pseudo-random sequence of +-amplitude on the word, correlated with up at TRIM_LAGS.

    The step is the tracking step with STEP_FRACTION_BITS fraction bits, held within a half and twice the
    crossover rule's step (rule). The proportional step of an edge is its integer part plus the carry of a
    fraction accumulator, and the integral step is the step itself, Ki/Kp = 1/16. Over each window of active edges
    (tracking with lock, after seven applied sequence bits) the sum of kp times the disagreements of up with
    the lagged bits estimates 4 amplitude window times the loop gain per cycle, and the step moves by 1/2**shift
    toward the threshold of LOOP_GAIN, or by 1/2**COARSE_SHIFT while coarse is set.
    """

    def __init__(self, rule, start=0, mode=TRACK_TRIM):
        self.rule = int(rule)
        self.low = min(self.rule << 3, (1 << STEP_BITS) - 1)
        self.high = min(self.rule << 5, (1 << STEP_BITS) - 1)
        self.mode = mode
        self.coarse = False
        self.fraction = 0
        self.lfsr = LFSR_SEED
        self.windows = 0
        self.load(start)

    def load(self, start):
        """Step from the stored value, or from the rule where none is stored, with a new window."""
        self.step = min(self.rule << STEP_FRACTION_BITS if start == 0 else min(max(int(start), self.low), self.high),
                        (1 << STEP_BITS) - 1)
        self.restart()

    def restart(self):
        self.history = 0
        self.run = 0
        self.total = 0
        self.count = 0
        self.offset = 0

    @property
    def kp(self):
        carry = (self.fraction + (self.step & ((1 << STEP_FRACTION_BITS) - 1))) >> STEP_FRACTION_BITS
        return (self.step >> STEP_FRACTION_BITS) + carry

    @property
    def integral(self):
        return self.step

    def edge(self, up, active, kp):
        """One reference edge: correlate, update the step at a window's end, then apply the next sequence bit."""
        self.fraction = (self.fraction + self.step) & ((1 << STEP_FRACTION_BITS) - 1)
        if active and self.run == len(TRIM_LAGS) + TRIM_LAGS[0] - 1:
            disagree = sum(1 if bool(up) != bool((self.history >> (lag - 1)) & 1) else -1 for lag in TRIM_LAGS)
            self.total += kp * disagree
            if self.count == self.mode.window - 1:
                move = max(self.step >> (COARSE_SHIFT if self.coarse else self.mode.shift), 1)
                moved = self.step - move if self.total > self.mode.threshold else self.step + move
                self.step = min(max(moved, self.low), self.high)
                self.total = 0
                self.count = 0
                self.windows += 1
            else:
                self.count += 1
        if active:
            bit = ((self.lfsr >> (LFSR_TAPS[0] - 1)) ^ (self.lfsr >> (LFSR_TAPS[1] - 1))) & 1
            self.lfsr = ((self.lfsr << 1) | bit) & ((1 << LFSR_BITS) - 1)
            self.history = ((self.history << 1) | bit) & ((1 << (len(TRIM_LAGS) + TRIM_LAGS[0] - 1)) - 1)
            self.run = min(self.run + 1, len(TRIM_LAGS) + TRIM_LAGS[0] - 1)
            self.offset = self.mode.amplitude if bit else -self.mode.amplitude
        else:
            self.run = 0
            self.offset = 0


IDLE, BLIND, SLEW, GEAR, TRACK, HOLD = range(6)


class LoopLogic:
    """Filter and lock detector, one call of step() a reference edge.

    start() makes the next step() the start edge, on which the word holds and the windows restart;
    a normal start ignores the decision of the edge after it, which the divider's reset made stale,
    then slews. efm_count is the number of efm_clk edges in the reference period ending at the edge.
    """

    def __init__(self, steps, word, ratio, trim_step=0, trim_mode=TRACK_TRIM):
        if ratio not in RATIOS:
            raise ValueError(f"ratio {ratio} outside 8..16")
        if not 0 <= word < (1 << WORD_BITS):
            raise ValueError(f"word {word} is not a 14-bit value")
        self.steps = steps
        self.ratio = ratio
        self.trim_start = int(trim_step)
        self.trim = GainTrim(steps.track, trim_step, trim_mode)
        self.filter_word = int(word)
        self.integral = int(word) << FRACTION_BITS
        self.phase = IDLE
        self.kp = steps.slew
        self.gear_count = 0
        self.slew_first = False
        self.slew_up = False
        self.crossings = 0
        self.gear_up = False
        self.ending = False
        self.pending = None

        self._restart_windows(0)
        self.counts = [0] * COUNT_DELAY
        self.total = 0

    def _restart_windows(self, count):
        self.cycle = 0
        self.up_count = 0
        self.run_length = 0
        self.last_up = False
        self.long_run = False
        self.good_windows = 0
        self.bad_before = False
        self.count_start = count
        self.lock = False

    @property
    def word(self):
        """The word at the DCO: the filter's word plus the trim's sequence."""
        return self.filter_word + self.trim.offset

    @property
    def tracking(self):
        return self.phase == TRACK

    @property
    def running(self):
        return self.phase != IDLE

    def start(self, gentle=False):
        self.pending = bool(gentle)

    def load(self, word):
        """Load a word into the filter and stop it, as a ratio write does."""
        self.filter_word = int(word)
        self.integral = int(word) << FRACTION_BITS
        self.phase = IDLE
        self.pending = None
        self.lock = False
        self.trim.load(self.trim_start)

    def _synchronised_count(self):
        return self.counts[0] % (1 << COUNT_BITS)

    def step(self, up, efm_count):
        active = self.phase == TRACK and self.lock
        starting = self.pending is not None
        kp, integral = self.trim.kp, self.trim.integral
        self._step(bool(up), efm_count, kp, integral)
        if starting:
            self.trim.load(self.trim_start)
        else:
            self.trim.edge(up, active, kp)

    def _step(self, up, efm_count, track, integral):
        count = self._synchronised_count()
        self.total += int(efm_count)
        self.counts = self.counts[1:] + [self.total]

        start = self.pending is not None
        gentle = bool(self.pending)
        self.pending = None

        at_limit = (self.filter_word >> FRACTION_BITS) <= 1 or (self.filter_word >> FRACTION_BITS) >= 61
        window_end = self.running and self.cycle == WINDOW - 1
        up_total = self.up_count + up
        if up != self.last_up:
            run_next = 1
        elif self.run_length == RUN_LIMIT + 1:
            run_next = self.run_length
        else:
            run_next = self.run_length + 1
        long_next = self.long_run or run_next > RUN_LIMIT
        delta = (count - self.count_start) % (1 << COUNT_BITS)
        d = efm_divide(self.ratio)
        count_error = delta * d - WINDOW * self.ratio
        frequency_pass = abs(count_error) <= d
        frequency_miss = abs(count_error) > FREQUENCY_MISS * d
        good = GOOD_LOW <= up_total <= GOOD_HIGH and not long_next and frequency_pass
        bad = up_total < HOLD_LOW or up_total > HOLD_HIGH
        restart = self.lock and ((window_end and ((bad and self.bad_before) or frequency_miss)) or at_limit)
        # a miss of the count of up alone restarts the gears at the gentle step, a frequency miss
        # holds the word on the integral for a window, whose error then moves it
        restart_gentle = restart and not at_limit and not frequency_miss
        measure = restart and window_end and frequency_miss
        held = self.phase == HOLD and window_end
        lock_set = window_end and not restart and good and self.good_windows != 0

        # lock detector
        if start or restart or held or not self.running:
            self._restart_windows(count)
        else:
            self.cycle = (self.cycle + 1) % WINDOW
            self.run_length = run_next
            self.last_up = up
            if window_end:
                self.up_count = 0
                self.long_run = False
                self.count_start = count
                self.bad_before = bad
                self.good_windows = 0 if not good else min(self.good_windows + 1, GOOD_WINDOWS)
                if lock_set:
                    self.lock = True
            else:
                self.up_count = up_total
                self.long_run = long_next

        # filter; the held window's error moves the integral by 8192 / D word units a count
        if start or restart or held:
            if held:
                shift = (count_error * RECIPROCAL[self.steps.count]) >> 3
                self.integral = min(max(self.integral - (shift << FRACTION_BITS), 0), INTEGRAL_MAX)
            if measure:
                self.phase = HOLD
            elif (restart_gentle if restart else gentle and not held):
                self.phase = GEAR
                self.kp = self.steps.gentle
                self.gear_count = GEAR_CYCLES - 1
                self.crossings = 0
                self.gear_up = up
                self.ending = False
            else:
                self.phase = BLIND
                self.kp = self.steps.slew
                self.gear_count = BLIND_CYCLES - 1
            return
        if self.phase == IDLE:
            return
        if self.phase == HOLD:
            self._update(self.integral >> FRACTION_BITS, 1, 0, 0)
            return
        if self.phase == BLIND:
            if self.gear_count == 0:
                self.phase = SLEW
                self.slew_first = True
            else:
                self.gear_count -= 1
            return

        sign = 1 if up else -1
        base = self.integral >> FRACTION_BITS
        if self.phase == SLEW:
            if self.slew_first or up == self.slew_up:
                kp, ki = self.kp, 0
                if self.slew_first:
                    self.slew_up = up
                    self.slew_first = False
            else:
                # first change of sign ends the slew and opens the first gear at the slew step
                kp = self.kp
                ki = kp << GEAR_INTEGRAL_SHIFT
                self.phase = GEAR
                self.gear_count = GEAR_CYCLES - 1
                self.crossings = 0
                self.gear_up = up
                self.ending = False
                self._update(base, sign, kp, ki)
                return
        elif self.phase == GEAR:
            kp, ki = self.kp, self.kp << GEAR_INTEGRAL_SHIFT
            crossings = min(self.crossings + (up != self.gear_up), GEAR_CROSSINGS)
            self.gear_up = up
            if self.gear_count != 0:
                self.gear_count -= 1
                self.crossings = crossings
            elif crossings != GEAR_CROSSINGS:
                self.crossings = crossings
            elif not self.ending and GEAR_HOLD:
                # the step changes a few edges after the change of sign, when the phase is back near zero
                self.ending = True
                self.crossings = crossings
                self.gear_count = GEAR_HOLD - 1
            elif (self.kp >> 1) > track:
                self.kp >>= 1
                self.gear_count = GEAR_CYCLES - 1
                self.crossings = 0
                self.ending = False
            else:
                self.kp = track
                self.phase = TRACK
        else:
            kp, ki = track, integral
        self._update(base, sign, kp, ki)

    def _update(self, base, sign, kp, ki):
        self.filter_word = min(max(base + sign * kp, WORD_MIN), WORD_MAX)
        self.integral = min(max(self.integral + sign * ki, 0), INTEGRAL_MAX)
