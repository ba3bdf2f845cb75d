import math
import numbers


def shaped_autocorrelation(order, variance):
    """Autocorrelation of white error of the given variance through (1 - z^-1)^L, lags 0..L."""
    taps = [math.comb(order, i) * (-1) ** i for i in range(order + 1)]
    return [variance * sum(taps[i] * taps[i + lag] for i in range(order + 1 - lag))
            for lag in range(order + 1)]


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def raised_floor(a0, a1, a2, a3, level, qnob, order=3):
    """Low-frequency floor of g(x) = a0 + a1 x + a2 x^2 + a3 x^3 after the modulator.

    The modulator output is the constant level plus the quantization error,
    white and uniform over a step of 2/2^qnob, shaped by (1 - z^-1)^L and taken
    as Gaussian. Price's theorem gives the output autocorrelation as a cubic in
    the input autocorrelation, and the floor is the sum of its non-constant
    part over every lag. The result is the spectral density near DC as a
    periodogram normalised by its window energy shows it (white noise of
    variance s^2 reads s^2).
    """
    a0, a1, a2, a3 = (_real(name, value) for name, value in
                      (("a0", a0), ("a1", a1), ("a2", a2), ("a3", a3)))
    level = _real("U", level)
    if isinstance(qnob, bool) or not isinstance(qnob, numbers.Integral) or qnob < 1:
        raise ValueError(f"QNOB must be a positive integer, got {qnob!r}")
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 1:
        raise ValueError(f"order must be a positive integer, got {order!r}")

    step = 2.0 / 2 ** qnob
    variance = step * step / 12
    mean_square = level * level
    shaped = shaped_autocorrelation(order, 1)

    # integration constant from the uncorrelated limit, where R_x = U^2
    slope = (a1 + 2 * a2 * level + 3 * a3 * (mean_square + shaped[0] * variance)) ** 2 \
        - (24 * a2 * a3 * level + 4 * a2 * a2) * mean_square - 18 * a3 * a3 * mean_square ** 2
    cube = 6 * a3 * a3
    square = 12 * a2 * a3 * level + 2 * a2 * a2

    # the output autocorrelation less its value at R_x = U^2, as powers of the
    # shaped autocorrelation summed over every lag in integers, so that the
    # first power cancels exactly
    def lag_sum(power):
        return shaped[0] ** power + 2 * sum(value ** power for value in shaped[1:])

    first = (3 * cube * mean_square ** 2 + 2 * square * mean_square + slope) * lag_sum(1) * variance
    second = (3 * cube * mean_square + square) * lag_sum(2) * variance ** 2
    third = cube * lag_sum(3) * variance ** 3
    return first + second + third


def raised_floor_db(a0, a1, a2, a3, level, qnob, order=3):
    floor = raised_floor(a0, a1, a2, a3, level, qnob, order)
    if not floor > 0:
        raise ValueError(f"no raised floor for these coefficients (floor {floor:.3g})")
    return 10 * math.log10(floor)
