import math

import numpy as np

from model import measure, phase_model
from model.logic_mirror import LoopLogic

T_REF = phase_model.T_REF
BLOCK = 8


def period_table(periods_s):
    """Period of every fine code from a {code: seconds} dict, linear between the codes given and beyond them."""
    if not isinstance(periods_s, dict) or len(periods_s) < 2:
        raise ValueError("periods_s must map at least two fine codes to periods")
    codes = np.array(sorted(periods_s), dtype=int)
    values = np.array([periods_s[code] for code in codes], dtype=float)
    if codes[0] < 0 or codes[-1] > 63:
        raise ValueError(f"fine codes outside 0..63: {codes.tolist()}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("periods must be positive and finite")
    if np.any(np.diff(values) >= 0):
        raise ValueError("the period must fall as the fine code rises")
    table = np.interp(np.arange(64), codes, values)
    below, above = np.polyfit(codes[:2], values[:2], 1), np.polyfit(codes[-2:], values[-2:], 1)
    table[:codes[0]] = np.polyval(below, np.arange(codes[0]))
    table[codes[-1] + 1:] = np.polyval(above, np.arange(codes[-1] + 1, 64))
    if np.any(table <= 0):
        raise ValueError("the periods extrapolate below zero")
    return table


def largest_gap(measured, modelled, start):
    """Largest gap of 8-cycle means (or of single cycles when the run is shorter than two blocks), over the start error."""
    measured, modelled = np.asarray(measured, dtype=float), np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size < 2:
        raise ValueError("the two error sequences must have the same length, at least two cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("an error sequence holds values that are not numbers")
    if not (math.isfinite(start) and start != 0):
        raise ValueError(f"the start error must be finite and not zero, got {start!r}")
    if measured.size >= 2 * BLOCK:
        measured, modelled = measure.block_means(measured, BLOCK), measure.block_means(modelled, BLOCK)
    return float(np.max(np.abs(measured - modelled)) / abs(start) * 100)


def step_error_pct(errors_s, word, periods_s, ratio, steps, first_error_s=None, switch_s=0.0):
    """Model against the transistor run's detector error, from the same stored word, periods and start error.

    errors_s holds the transistor run's detector error of every reference cycle after the divider's
    release, the first div edge first, and switch_s the DCO's delay a fine unit switched in (phase_model.simulate).
    Returns the largest gap as a percentage of the start error and the model's errors, cycle by cycle.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("errors_s needs at least two finite detector errors")
    start = float(errors[0] if first_error_s is None else first_error_s)
    periods = period_table(periods_s)
    logic = LoopLogic(steps, int(word), int(ratio))
    logic.start()
    run = phase_model.simulate(periods, int(ratio), logic, start, (errors.size + 3) * T_REF, switch_s=float(switch_s))
    model_errors = run.errors[1:1 + errors.size]
    if model_errors.size != errors.size:
        raise ValueError(f"the model gave {model_errors.size} cycles for {errors.size}")
    return largest_gap(errors, model_errors, start), model_errors
