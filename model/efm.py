import numbers
from functools import lru_cache
from math import comb

import numpy as np
from numba import njit

PRODUCT_ORDER = 2
PRODUCT_MODULUS = 256
PRODUCT_A = 5
PRODUCT_LATENCY = 3

# keeps every intermediate well inside int64
MAGNITUDE_LIMIT = 1 << 40
ORDER_LIMIT = 16

# short runs stay in Python, where a call costs less than the compiled kernel's dispatch
SHORT_RUN = 64


@lru_cache(maxsize=None)
def _tap_tuple(order):
    return tuple(-comb(order, i) * (-1) ** i for i in range(1, order + 1))


def taps(order):
    """Coefficients h1..hL of H(z) = 1 - (1 - z^-1)^L."""
    return np.array(_tap_tuple(order), dtype=np.int64)


def _run_short(inputs, order, modulus, a, errors, level):
    h = _tap_tuple(order)
    half = modulus // 2
    out = []
    for x in inputs:
        v = x + a * level
        for tap, error in zip(h, errors):
            v -= tap * error
        level = (v + half) // modulus
        errors = [level * modulus - v] + errors[:-1]
        out.append(level)
    return out, errors, level


def output_levels(order):
    """Lowest and highest quantizer level for an input in [0, M - a)."""
    return 1 - 2 ** (order - 1), 2 ** (order - 1)


@njit(cache=False, inline="always")
def _quantize(v, modulus, shift):
    if shift >= 0:
        return (v + (modulus >> 1)) >> shift
    return (v + modulus // 2) // modulus


@njit(cache=False, inline="always")
def _step(x, h, modulus, shift, a, errors, level):
    order = h.shape[0]
    v = x + a * level
    for i in range(order):
        v -= h[i] * errors[i]
    level = _quantize(v, modulus, shift)
    for i in range(order - 1, 0, -1):
        errors[i] = errors[i - 1]
    errors[0] = level * modulus - v
    return level


@njit(cache=False)
def _run(x, h, modulus, shift, a, errors, level, out):
    for n in range(out.shape[0]):
        level = _step(x[n], h, modulus, shift, a, errors, level)
        out[n] = level
    return level


@njit(cache=False, inline="always")
def _same(errors, level, anchor):
    order = errors.shape[0]
    if level != anchor[order]:
        return False
    for i in range(order):
        if errors[i] != anchor[i]:
            return False
    return True


@njit(cache=False)
def _brent(x, h, modulus, shift, a, start, window, limit, anchor):
    # exact period of the cycle the trajectory from start falls into, or 0 when
    # it is not found within limit steps. anchor receives a state on the cycle.
    order = h.shape[0]
    errors = np.empty(order, dtype=np.int64)
    for i in range(order):
        errors[i] = start[i]
        anchor[i] = start[i]
    level = start[order]
    anchor[order] = level
    power = window
    length = 0
    for n in range(limit):
        level = _step(x, h, modulus, shift, a, errors, level)
        length += 1
        if _same(errors, level, anchor):
            return length
        if length == power:
            for i in range(order):
                anchor[i] = errors[i]
            anchor[order] = level
            power *= 2
            length = 0
    return 0


@njit(cache=False)
def _brent_many(inputs, starts, h, modulus, shift, a, window, limit, out):
    anchor = np.empty(h.shape[0] + 1, dtype=np.int64)
    for lane in range(inputs.shape[0]):
        out[lane] = _brent(inputs[lane], h, modulus, shift, a, starts[lane],
                           window, limit, anchor)


@njit(cache=False, inline="always")
def _key(errors, level, base):
    key = level
    for i in range(errors.shape[0]):
        key = key * base + errors[i]
    return key


@njit(cache=False)
def _cycle_keys(x, h, modulus, shift, a, anchor, period, base):
    order = h.shape[0]
    errors = np.empty(order, dtype=np.int64)
    for i in range(order):
        errors[i] = anchor[i]
    level = anchor[order]
    keys = np.empty(period, dtype=np.int64)
    for n in range(period):
        level = _step(x, h, modulus, shift, a, errors, level)
        keys[n] = _key(errors, level, base)
    return keys


@njit(cache=False, inline="always")
def _member(keys, key):
    low = 0
    high = keys.shape[0]
    while low < high:
        middle = (low + high) >> 1
        if keys[middle] < key:
            low = middle + 1
        else:
            high = middle
    return low < keys.shape[0] and keys[low] == key


@njit(cache=False)
def _join_steps(x, h, modulus, shift, a, starts, keys, base, limit, out):
    # steps from each start to the first state of the tabulated cycle, or -1
    order = h.shape[0]
    errors = np.empty(order, dtype=np.int64)
    for lane in range(starts.shape[0]):
        for i in range(order):
            errors[i] = starts[lane, i]
        level = starts[lane, order]
        out[lane] = -1
        for n in range(limit + 1):
            if _member(keys, _key(errors, level, base)):
                out[lane] = n
                break
            level = _step(x, h, modulus, shift, a, errors, level)


def _is_int(value):
    if type(value) is int:
        return True
    return isinstance(value, numbers.Integral) and not isinstance(value, (bool, np.bool_))


def _check_int(name, value, low=None, high=None):
    if not _is_int(value):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    value = int(value)
    if low is not None and value < low:
        raise ValueError(f"{name} must be at least {low}, got {value}")
    if high is not None and value > high:
        raise ValueError(f"{name} must be at most {high}, got {value}")
    return value


def _check_parameters(order, modulus, a):
    order = _check_int("order", order, 1, ORDER_LIMIT)
    modulus = _check_int("modulus", modulus, 1, MAGNITUDE_LIMIT)
    a = _check_int("a", a, 0)
    if a >= modulus:
        raise ValueError(f"a must be below the modulus {modulus}, got {a}")
    return order, modulus, a


def _shift(modulus):
    return modulus.bit_length() - 1 if modulus & (modulus - 1) == 0 else -1


def _int_array(name, values):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an integer sequence: {error}") from None
    if array.dtype.kind not in "iu":
        raise ValueError(f"{name} must hold integers, got dtype {array.dtype}")
    if array.size and np.abs(array.astype(np.int64)).max() > MAGNITUDE_LIMIT:
        raise ValueError(f"{name} exceeds the magnitude limit 2^40")
    return array.astype(np.int64)


def _input_array(x, steps):
    if _is_int(x):
        _check_int("x", x, -MAGNITUDE_LIMIT, MAGNITUDE_LIMIT)
        return np.full(steps, int(x), dtype=np.int64)
    array = _int_array("x", x)
    if array.ndim != 1 or array.shape[0] != steps:
        raise ValueError(f"x must be an integer or {steps} integers, got shape {array.shape}")
    return array


def _state_array(state, order):
    if state is None:
        return np.zeros(order + 1, dtype=np.int64)
    if isinstance(state, (str, bytes)) or not hasattr(state, "__len__"):
        raise ValueError(f"state must be a tuple of {order + 1} integers, got {state!r}")
    if len(state) != order + 1:
        raise ValueError(f"state must hold {order + 1} integers (e1..e{order}, y1), "
                         f"got {len(state)}")
    for value in state:
        _check_int("state entry", value, -MAGNITUDE_LIMIT, MAGNITUDE_LIMIT)
    return np.array([int(value) for value in state], dtype=np.int64)


def efm_run(x, order, modulus, a, steps, state=None):
    """Run the error-feedback modulator with the output feedback path a/M z^-1.

    The outputs are quantizer levels (y/M). A state is (e1, ..., eL, y1): the
    quantizer errors of the last L steps, newest first, and the last level.
    """
    order, modulus, a = _check_parameters(order, modulus, a)
    steps = _check_int("steps", steps, 0)
    inputs = _input_array(x, steps)
    start = _state_array(state, order)
    return _evolve(inputs, order, modulus, a, start)


def _evolve(inputs, order, modulus, a, start):
    if inputs.shape[0] <= SHORT_RUN:
        out, errors, level = _run_short(inputs.tolist(), order, modulus, a,
                                        start[:order].tolist(), int(start[order]))
        return np.array(out, dtype=np.int64), tuple(errors) + (level,)
    errors = start[:order].copy()
    out = np.empty(inputs.shape[0], dtype=np.int64)
    level = _run(inputs, taps(order), modulus, _shift(modulus), a, errors,
                 start[order], out)
    return out, tuple(int(value) for value in errors) + (int(level),)


def cycle_lengths(inputs, states, order, modulus, a, limit, window=1):
    """Exact cycle length reached from each (input, state) lane, 0 past limit."""
    order, modulus, a = _check_parameters(order, modulus, a)
    limit = _check_int("limit", limit, 1)
    window = _check_int("window", window, 1)
    inputs = _int_array("inputs", inputs).reshape(-1)
    starts = _int_array("states", states)
    if starts.ndim != 2 or starts.shape != (inputs.shape[0], order + 1):
        raise ValueError(f"states must have shape ({inputs.shape[0]}, {order + 1}), "
                         f"got {starts.shape}")
    out = np.zeros(inputs.shape[0], dtype=np.int64)
    _brent_many(inputs, starts, taps(order), modulus, _shift(modulus), a, window,
                limit, out)
    return out


def cycle_length(x, order, modulus, a, state=None, limit=None, window=1):
    order, modulus, a = _check_parameters(order, modulus, a)
    x = _check_int("x", x, -MAGNITUDE_LIMIT, MAGNITUDE_LIMIT)
    if limit is None:
        limit = 4 * (modulus - a) ** order + 4 * window
    start = _state_array(state, order)
    return int(cycle_lengths([x], start[None, :], order, modulus, a, limit, window)[0])


def return_time(x, order, modulus, a, state=None, limit=None):
    """Steps until the whole state first equals the start again, 0 past limit."""
    order, modulus, a = _check_parameters(order, modulus, a)
    x = _check_int("x", x, -MAGNITUDE_LIMIT, MAGNITUDE_LIMIT)
    if limit is None:
        limit = (modulus - a) ** order + 1
    limit = _check_int("limit", limit, 1)
    start = _state_array(state, order)
    anchor = np.empty(order + 1, dtype=np.int64)
    return int(_brent(x, taps(order), modulus, _shift(modulus), a, start, limit, limit,
                      anchor))


def cycle_survey(x, states, order, modulus, a, limit):
    """Exact cycle length reached from each start state at one constant input.

    The cycle reached from the first state is measured and tabulated once.
    Every other state is followed until it meets that cycle, and a state that
    does not meet it within limit steps gets its own measurement.
    """
    order, modulus, a = _check_parameters(order, modulus, a)
    x = _check_int("x", x, -MAGNITUDE_LIMIT, MAGNITUDE_LIMIT)
    limit = _check_int("limit", limit, 1)
    starts = _int_array("states", states)
    if starts.ndim != 2 or starts.shape[1] != order + 1 or starts.shape[0] == 0:
        raise ValueError(f"states must have shape (n, {order + 1}), got {starts.shape}")
    if np.abs(starts[:, :order]).max() > modulus:
        raise ValueError("a start error lies outside -M..M")

    h = taps(order)
    shift = _shift(modulus)
    anchor = np.empty(order + 1, dtype=np.int64)
    period = _brent(x, h, modulus, shift, a, starts[0], 1, limit, anchor)
    if period == 0:
        return cycle_lengths(np.full(starts.shape[0], x), starts, order, modulus, a, limit)

    base = 2 * modulus + 1
    keys = np.sort(_cycle_keys(x, h, modulus, shift, a, anchor, period, base))
    joined = np.empty(starts.shape[0], dtype=np.int64)
    _join_steps(x, h, modulus, shift, a, starts, keys, base, limit, joined)
    lengths = np.full(starts.shape[0], period, dtype=np.int64)
    apart = joined < 0
    if apart.any():
        lengths[apart] = cycle_lengths(np.full(int(apart.sum()), x), starts[apart],
                                       order, modulus, a, limit)
    return lengths


def _scale(frac):
    return np.maximum(((PRODUCT_MODULUS - PRODUCT_A) * frac + PRODUCT_MODULUS // 2) >> 8, 1)


def scaled_fraction(frac):
    """Fraction word scaled by 251/256, rounded half up, with 0 taken as 1.

    After a non-zero word a zero input lets the modulator settle into a cycle
    of 251 steps, so the word 0 is given the input of the word 1.
    """
    if _is_int(frac):
        frac = _check_int("frac", frac, 0, 255)
        return max(((PRODUCT_MODULUS - PRODUCT_A) * frac + PRODUCT_MODULUS // 2) >> 8, 1)
    array = _int_array("frac", frac)
    if array.size and (array.min() < 0 or array.max() > 255):
        raise ValueError("frac must lie in 0..255")
    return _scale(array)


def product_run(frac_sequence, state=None):
    """Product modulator as the RTL sees it, one entry per efm_clk edge.

    frac_sequence[n] is the word on frac at edge n and the result holds dither
    after edge n. The state is (e1, e2, y1, x0, x1, x2), where x0 to x2 are
    the scaled fractions already in the pipeline. None is the reset state.
    """
    fracs = _int_array("frac_sequence", frac_sequence).reshape(-1)
    if fracs.size and (fracs.min() < 0 or fracs.max() > 255):
        raise ValueError("frac_sequence must lie in 0..255")
    size = PRODUCT_ORDER + 1 + PRODUCT_LATENCY
    if state is None:
        state = (0,) * size
    if isinstance(state, (str, bytes)) or not hasattr(state, "__len__") or len(state) != size:
        raise ValueError(f"product state must hold {size} integers, got {state!r}")
    core = [_check_int("state entry", value, -MAGNITUDE_LIMIT, MAGNITUDE_LIMIT)
            for value in state[:PRODUCT_ORDER + 1]]
    pending = [_check_int("pending fraction", value, 0, PRODUCT_MODULUS - PRODUCT_A - 1)
               for value in state[PRODUCT_ORDER + 1:]]

    inputs = np.concatenate([np.array(pending, dtype=np.int64), _scale(fracs)])
    steps = fracs.shape[0]
    out, end = _evolve(inputs[:steps], PRODUCT_ORDER, PRODUCT_MODULUS, PRODUCT_A,
                       np.array(core, dtype=np.int64))
    return out, end + tuple(int(value) for value in inputs[steps:])


def product_dither(frac_sequence, state=None):
    return product_run(frac_sequence, state)[0]
