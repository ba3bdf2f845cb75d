import math
from dataclasses import dataclass, field

import numpy as np

from model import measure

F_REF = 40e6
T_REF = 1 / F_REF
WORD_BITS = 14
INTEGRAL_BITS = 22
FRACTION_BITS = 8
WORD_MIN = 1 << FRACTION_BITS
WORD_MAX = (61 << FRACTION_BITS) | 0xFF
FINE_MAX = 63


def efm_divide(ratio):
    return 2 if ratio <= 12 else 3


def lsb_seconds(units, gain_hz, frequency_hz):
    """Time moved at the detector in one reference period by a word step of units."""
    return units / 256 * gain_hz / frequency_hz * T_REF


# tuning

def default_table(target_hz=640e6, settled_code=30.3, lsb_pct=0.23, band=7, range_trim=1):
    """Tuning table {(range, band): (f_fine0, f_fine63)} with a linear fine gain per band.

    The preset band and range hold target_hz at settled_code, and the band
    steps are geometric so that one range setting covers about 2.9 to 1.
    """
    gain = lsb_pct / 100 * target_hz
    preset_f0 = target_hz - settled_code * gain
    step = 2.93 ** (1 / 15)
    table = {}
    for trim in range(4):
        for b in range(16):
            f0 = preset_f0 * step ** (band - b) * 1.1 ** (trim - range_trim)
            table[(trim, b)] = (f0, f0 + 63 * gain * f0 / preset_f0)
    return table


class Tuning:
    def __init__(self, table):
        measure.band_overlap(table)
        self.table = dict(table)

    def frequency(self, range_trim, band, fine):
        f0, f63 = self.table[(range_trim, band)]
        return f0 + (f63 - f0) * fine / FINE_MAX

    def gain(self, range_trim, band):
        f0, f63 = self.table[(range_trim, band)]
        return (f63 - f0) / FINE_MAX

    def word_for(self, range_trim, band, frequency_hz):
        f0, _ = self.table[(range_trim, band)]
        return (frequency_hz - f0) / self.gain(range_trim, band) * 256


# modulator

class Modulator:
    """Product modulator stepped once an efm_clk edge; reference(frac_sequence, state) returns (outputs, state)."""

    def __init__(self, reference=None):
        if reference is None:
            try:
                from model.efm import product_run as reference
            except ImportError as error:
                raise ImportError("the modulator reference model.efm.product_run is missing") from error
        self.reference = reference
        self.state = None

    def step(self, frac):
        result = self.reference(np.array([frac], dtype=int), self.state)
        if not (isinstance(result, tuple) and len(result) == 2):
            raise TypeError("the modulator reference must return (outputs, state)")
        outputs, self.state = result
        dither = int(np.asarray(outputs)[0])
        if not -1 <= dither <= 2:
            raise ValueError(f"modulator output {dither} outside -1..+2")
        return dither


# loop filter, a mirror of pll_logic

@dataclass
class Gains:
    kp_acq: int = 1140
    kp_track: int = 6
    ki: int = 64
    # None freezes the integral in the gears; a shift lets it step by (kp_now << 8) >> shift there
    gear_integral_shift: int = None


@dataclass
class Filter:
    gains: Gains
    preset_word: int
    word: int = 0
    integral: int = 0
    kp_now: int = 0
    cycle: int = 0
    tracking: bool = False

    def __post_init__(self):
        self.word = self.preset_word
        self.integral = self.preset_word << FRACTION_BITS
        self.restart()

    def restart(self):
        self.kp_now = self.gains.kp_acq
        self.cycle = 0
        self.tracking = False

    def update(self, up):
        s = 1 if up else -1
        base = self.integral >> FRACTION_BITS
        if self.tracking:
            step = self.gains.ki
        elif self.gains.gear_integral_shift is not None:
            step = (self.kp_now << FRACTION_BITS) >> self.gains.gear_integral_shift
        else:
            step = 0
        self.integral = min(max(self.integral + s * step, 0), (1 << INTEGRAL_BITS) - 1)
        self.word = min(max(base + s * self.kp_now, WORD_MIN), WORD_MAX)

        # gear shift
        self.cycle += 1
        if not self.tracking and self.cycle >= 16 and (self.cycle - 16) % 4 == 0:
            halved = self.kp_now >> 1
            if halved > self.gains.kp_track:
                self.kp_now = halved
            else:
                self.kp_now = self.gains.kp_track
                self.tracking = True
        return self.word


@dataclass
class LockDetector:
    ratio: int
    window: int = 32
    good: int = 0
    decisions: list = field(default_factory=list)
    efm_count: int = 0
    locked: bool = False

    def update(self, up, efm_edges, word):
        """One reference cycle; returns 'lock', 'clear' or None."""
        self.decisions.append(bool(up))
        self.efm_count += efm_edges
        integer = word >> FRACTION_BITS
        if integer <= 1 or integer >= 61:
            self._reset_window()
            return self._clear()
        if len(self.decisions) < self.window:
            return None

        ups = sum(self.decisions)
        run = longest_run(self.decisions)
        d = efm_divide(self.ratio)
        on_frequency = abs(self.efm_count * d - self.window * self.ratio) <= d
        self._reset_window()

        if ups < 4 or ups > 28:
            return self._clear()
        if 8 <= ups <= 24 and run <= 16 and on_frequency:
            self.good += 1
        else:
            self.good = 0
        if self.good >= 2 and not self.locked:
            self.locked = True
            return "lock"
        return None

    def _reset_window(self):
        self.decisions = []
        self.efm_count = 0

    def _clear(self):
        self.good = 0
        was_locked = self.locked
        self.locked = False
        return "clear" if was_locked else "restart"


def longest_run(decisions):
    best = run = 0
    previous = None
    for value in decisions:
        run = run + 1 if value == previous else 1
        previous = value
        best = max(best, run)
    return best


# closed loop

@dataclass
class LoopSettings:
    ratio: int = 16
    gains: Gains = field(default_factory=Gains)
    table: dict = None
    range_trim: int = 1
    band: int = 7
    preset_word: int = None
    word_error: int = 0
    start_error_s: float = 1e-9
    offset_s: float = 0.0
    noise_s: float = 0.0
    seed: int = 1
    sync_edges: int = 5
    whole_edges: int = 3
    stop_s: float = 6e-6
    modulator: object = None


def simulate(settings):
    """Closed loop from the divider release, one DCO cycle a step.

    The gear shift starts on the reference edge at t = 0, where the divider
    is released, and the first div edge follows one reference period later
    by start_error_s. Positive time error means div lags ref (up = 1).
    """
    ratio = settings.ratio
    tuning = Tuning(settings.table or default_table())
    target = ratio * F_REF
    settled = tuning.word_for(settings.range_trim, settings.band, target)
    preset = settings.preset_word if settings.preset_word is not None else int(round(settled)) + settings.word_error
    if not WORD_MIN <= preset <= WORD_MAX:
        raise ValueError(f"preset word {preset} outside {WORD_MIN}..{WORD_MAX}")
    modulator = Modulator(settings.modulator)
    rng = np.random.default_rng(settings.seed)
    d = efm_divide(ratio)

    loop_filter = Filter(settings.gains, preset)
    detector = LockDetector(ratio)

    def frequency_of(fine):
        return tuning.frequency(settings.range_trim, settings.band, fine)

    # start phase so that the first div edge lands start_error_s after ref edge 1
    preset_hz = frequency_of(preset / 256)
    time = T_REF + settings.start_error_s - ratio / preset_hz
    bank_word = preset
    whole = preset >> FRACTION_BITS
    # the integer part waits for the fraction to pass the modulator, as in the code bank
    waiting_whole = []
    fine = min(max(whole + modulator.step(bank_word & 0xFF), 0), FINE_MAX)

    # word updates waiting in the synchroniser: [ref edge time, word, efm edges seen]
    pending = []
    words, kps, errors, ups, lock_events, fines = [], [], [], [], [], []
    efm_times, dco_times, div_times = [], [], []
    lock_time = None

    def logic_edge(index, up):
        nonlocal lock_time
        ref_time = index * T_REF
        word = loop_filter.update(up)
        counted = np.searchsorted(efm_times, [ref_time - 2 * T_REF, ref_time - T_REF])
        event = detector.update(up, int(counted[1] - counted[0]), word)
        if event == "clear":
            loop_filter.restart()
        if event == "lock" and lock_time is None:
            lock_time = ref_time
        lock_events.append(event)
        words.append(word)
        kps.append(loop_filter.kp_now)
        pending.append([ref_time, word, 0])

    # the divider was held in reset before edge 0, so that decision is up
    logic_edge(0, True)

    ref_index = 0
    j = 0
    while time < settings.stop_s + T_REF:
        dco_times.append(time)
        if j % ratio == 0 and j > 0:
            div_times.append(time)

        # efm_clk domain
        if j % d == 0:
            efm_times.append(time)
            for entry in pending:
                if entry[0] < time:
                    entry[2] += 1
            arrived = [entry for entry in pending if entry[2] >= settings.sync_edges]
            for entry in waiting_whole:
                entry[0] -= 1
            if waiting_whole and waiting_whole[0][0] <= 0:
                whole = waiting_whole.pop(0)[1]
            if arrived:
                bank_word = arrived[-1][1]
                pending = [entry for entry in pending if entry[2] < settings.sync_edges]
                waiting_whole.append([settings.whole_edges, bank_word >> FRACTION_BITS])
            dither = modulator.step(bank_word & 0xFF)
            fine = min(max(whole + dither, 0), FINE_MAX)
            fines.append(fine)

        # decide once the div edge nearest to the ref edge is known, then run the next logic edge
        while time > ref_index * T_REF + T_REF / 2:
            ref_time = ref_index * T_REF
            if div_times:
                nearest = min(div_times[-3:], key=lambda t: abs(t - ref_time))
                error = nearest - ref_time
                noise = rng.normal(0, settings.noise_s) if settings.noise_s else 0.0
                up = error + settings.offset_s + noise > 0
            else:
                error = math.nan
                up = True
            errors.append(error)
            ups.append(up)
            logic_edge(ref_index + 1, up)
            ref_index += 1

        time += 1 / frequency_of(fine)
        j += 1

    return LoopRun(
        settings=settings, settled_word=settled, preset_word=preset,
        errors=np.array(errors), ups=np.array(ups), words=np.array(words), kps=np.array(kps),
        lock_events=lock_events, lock_time=lock_time, dco_times=np.array(dco_times),
        div_times=np.array(div_times), fines=np.array(fines), gain_hz=tuning.gain(settings.range_trim, settings.band),
    )


@dataclass
class LoopRun:
    settings: LoopSettings
    settled_word: float
    preset_word: int
    errors: np.ndarray
    ups: np.ndarray
    words: np.ndarray
    kps: np.ndarray
    lock_events: list
    lock_time: float
    dco_times: np.ndarray
    div_times: np.ndarray
    fines: np.ndarray
    gain_hz: float

    @property
    def locked(self):
        return self.lock_time is not None and "clear" not in self.lock_events[self.lock_events.index("lock"):]

    def settling(self, size=8):
        """8-cycle averages of the detector's time error from the first div edge."""
        valid = self.errors[~np.isnan(self.errors)]
        return measure.block_means(valid, size)

    def tie_pp_s(self, window_s=1.6e-6, start_s=None):
        start = self.lock_time if start_s is None else start_s
        if start is None:
            raise ValueError("the loop never locked, so there is no TIE window")
        edges = self.dco_times[(self.dco_times >= start) & (self.dco_times <= start + window_s)]
        if edges[-1] - edges[0] < 0.99 * window_s:
            raise ValueError("the run ends before the TIE window does")
        return measure.tie_pp_s(edges)

    def sigma_s(self, start_s=None):
        """Rms time error seen by the detector after lock, its offset and noise included."""
        start = self.lock_time if start_s is None else start_s
        first = int(math.ceil(start / T_REF))
        tail = self.errors[first:] + self.settings.offset_s
        return float(np.sqrt(np.mean(tail ** 2) + self.settings.noise_s ** 2))

    def limit_cycle(self, start_s=None, cycles=64):
        """Up decisions after lock as a string of 1 and 0, for reading the pattern."""
        start = self.lock_time if start_s is None else start_s
        first = int(math.ceil(start / T_REF))
        return "".join("1" if u else "0" for u in self.ups[first:first + cycles])


# bandwidth of the linearized loop

def closed_loop_response(frequencies_hz, beta_s, alpha_s, sigma_s, sync_fraction):
    """Reference-to-output phase transfer with the detector linearized as sqrt(2/pi)/sigma.

    A decision on edge m is used by the filter on edge m + 1 and reaches the
    DCO sync_fraction of a period later, so its phase shows on edge m + 2 in
    part and in full from m + 3.
    """
    z = np.exp(2j * np.pi * np.asarray(frequencies_hz) * T_REF)
    gain = math.sqrt(2 / math.pi) / sigma_s
    filter_response = beta_s + alpha_s / (1 - 1 / z)
    dco = z ** -2 * (1 - sync_fraction + sync_fraction / z) / (1 - 1 / z)
    loop = gain * filter_response * dco
    return loop / (1 + loop)


def bandwidth_hz(beta_s, alpha_s, sigma_s, sync_fraction=0.56):
    """-3 dB frequency of the closed loop, searched up to half the reference."""
    if not (beta_s > 0 and sigma_s > 0 and alpha_s >= 0):
        raise ValueError("beta_s and sigma_s must be positive and alpha_s not negative")
    frequencies = np.logspace(3, math.log10(F_REF / 2), 4000)
    magnitude = np.abs(closed_loop_response(frequencies, beta_s, alpha_s, sigma_s, sync_fraction))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop stays above -3 dB up to half the reference")
    k = below[0]
    if k == 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    # log interpolation between the bracketing points
    m0, m1 = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    x0, x1 = np.log10(frequencies[k - 1]), np.log10(frequencies[k])
    return float(10 ** (x0 + (-3.0103 - m0) / (m1 - m0) * (x1 - x0)))


def loop_bandwidth_hz(run, sigma_s=None):
    """Tracking bandwidth of a run, from its own rms detector error unless sigma_s is given."""
    settings = run.settings
    frequency = settings.ratio * F_REF
    beta = lsb_seconds(settings.gains.kp_track, run.gain_hz, frequency)
    alpha = lsb_seconds(settings.gains.ki / 256, run.gain_hz, frequency)
    sigma = run.sigma_s() if sigma_s is None else sigma_s
    t_efm = efm_divide(settings.ratio) / frequency
    return bandwidth_hz(beta, alpha, sigma, settings.sync_edges * t_efm / T_REF)
