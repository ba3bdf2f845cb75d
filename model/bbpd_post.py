"""Offset search check, offset, edges, resolution and power from the bbpd bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata, table_rows, window_mean  # noqa: E402
from model import post  # noqa: E402

SEARCH = "bbpd_search.txt"
HEADER = ["phase", "delay_s", "up"]
TABLES = {
    "balance": ("bbpd_balance.txt", ["time", "v(vdd)", "v(ref)", "v(div)"]),
    "lead": ("bbpd_lead.txt", ["time", "v(vdd)", "v(ref)", "v(xdut.q)", "v(up)"]),
    "lag": ("bbpd_lag.txt", ["time", "v(vdd)", "v(ref)", "v(xdut.q)", "v(up)"]),
    "lead_hold": ("bbpd_lead_hold.txt", ["time", "v(vdd)", "v(ref)", "v(xdut.q)", "v(up)"]),
    "lag_hold": ("bbpd_lag_hold.txt", ["time", "v(vdd)", "v(ref)", "v(xdut.q)", "v(up)"]),
    "power": ("bbpd_power.txt", ["time", "v(vdd)", "i(vdut)"]),
}

# the search starts from -50 ps and 50 ps and must end within 0.05 ps; the deck
# passes each midpoint on with six significant digits
LEAD_S = -50e-12
LAG_S = 50e-12
BRACKET_S = 0.05e-12
DIGITS = 1e-5

# the ref edge under test is at 0.2 ns; the latch is read 12 ns after it and power
# is taken over one 40 MHz cycle from 0.1 ns before it. A resolution run goes on
# in a hold run that starts where its decision run ended.
LATCH_WAIT_S = 12e-9
POWER_WINDOW_S = (0.1e-9, 25.1e-9)


def read_search(path):
    """Read the search record into a list of (phase, delay_s, up)."""
    rows = table_rows(path, HEADER)

    record = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
        phase = fields[0]
        if phase not in ("lead", "lag", "search"):
            raise ValueError(f"{path}:{number}: unknown phase {phase!r}")
        try:
            delay = float(fields[1])
            up = int(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from None
        if not np.isfinite(delay) or up not in (0, 1):
            raise ValueError(f"{path}:{number}: delay must be finite and up 0 or 1, got {' '.join(fields)!r}")
        record.append((phase, delay, up))
    return record


def check_search(record):
    """Replay the bisection and return the final bracket (lead_s, lag_s).

    The ends must decide lead = 0 and lag = 1, no delay may decide up below
    one that decided down, and each step must sit at the middle of the bracket
    left by the steps before.
    """
    if len(record) < 2 or [row[0] for row in record[:2]] != ["lead", "lag"]:
        raise ValueError("the search record must begin with its lead and lag ends")
    (_, lead, lead_up), (_, lag, lag_up) = record[:2]
    if not (np.isclose(lead, LEAD_S, rtol=DIGITS) and np.isclose(lag, LAG_S, rtol=DIGITS)):
        raise ValueError(f"search ends are {lead:g} s and {lag:g} s, not {LEAD_S:g} s and {LAG_S:g} s")
    if (lead_up, lag_up) != (0, 1):
        raise ValueError(f"no flip between {LEAD_S * 1e12:g} ps and {LAG_S * 1e12:g} ps "
                         f"(up {lead_up} at the lead end and {lag_up} at the lag end)")

    delays = np.array([row[1] for row in record])
    decisions = np.array([row[2] for row in record])
    down = delays[decisions == 0]
    high = delays[decisions == 1]
    if down.max() >= high.min():
        raise ValueError(f"decisions are not monotonic: up at {high.min():g} s but down at {down.max():g} s")

    for number, (phase, delay, up) in enumerate(record[2:], start=1):
        if phase != "search":
            raise ValueError(f"step {number} is a {phase!r} row inside the search")
        middle = (lead + lag) / 2
        if abs(delay - middle) > DIGITS * max(abs(middle), lag - lead):
            raise ValueError(f"step {number} tried {delay:g} s, not the bracket middle {middle:g} s")
        if up:
            lag = delay
        else:
            lead = delay

    if lag - lead > BRACKET_S:
        raise ValueError(f"search ended with a {(lag - lead) * 1e12:g} ps bracket, wider than "
                         f"{BRACKET_S * 1e12:g} ps")
    return lead, lag


def pin_figures(wave):
    t, vsup = wave["time"], wave["v(vdd)"][0]
    low, half, high = 0.1 * vsup, vsup / 2, 0.9 * vsup

    def edge(name, number):
        rises = [crossings(t, wave[name], level, "rise") for level in (low, half, high)]
        if min(r.size for r in rises) <= number:
            raise ValueError(f"{name} has fewer than {number + 1} rising edges")
        return [r[number] for r in rises]

    ref_low, ref_half, ref_high = edge("v(ref)", 0)
    div_low, div_half, div_high = edge("v(div)", 0)
    return {
        "offset_ps": (div_half - ref_half) * 1e12,
        "ref_edge_ps": (ref_high - ref_low) * 1e12,
        "div_edge_ps": (div_high - div_low) * 1e12,
    }


def joined(decision, hold):
    """The decision run followed by its hold run, on one time axis."""
    shift = decision["time"][-1]
    step = abs(hold["v(xdut.q)"][0] - decision["v(xdut.q)"][-1])
    if step > 0.05 * decision["v(vdd)"][0]:
        raise ValueError(f"the hold run starts {step:.3g} V away from the latch at the end of its decision run")
    return {name: np.concatenate([decision[name], hold[name][1:] + (shift if name == "time" else 0)])
            for name in decision}


def resolves(wave, expect_up):
    """True when the latch and up start at the opposite preset and settle to the expected side."""
    t, vsup = wave["time"], wave["v(vdd)"][0]
    edge = crossings(t, wave["v(ref)"], vsup / 2, "rise")[0]
    preset = wave["v(xdut.q)"][0], wave["v(up)"][0]
    if expect_up and max(preset) > 0.1 * vsup or not expect_up and min(preset) < 0.9 * vsup:
        return False
    check = edge + LATCH_WAIT_S
    if check > t[-1]:
        raise ValueError(f"the latch check at {check:g} s lies after the end of the run")
    latch = np.interp(check, t, wave["v(xdut.q)"])
    up = wave["v(up)"][-1]
    if expect_up:
        return bool(latch > 0.9 * vsup and up > 0.9 * vsup)
    return bool(latch < 0.1 * vsup and up < 0.1 * vsup)


def figures(record, waves):
    check_search(record)
    values = pin_figures(waves["balance"])
    lead = joined(waves["lead"], waves["lead_hold"])
    lag = joined(waves["lag"], waves["lag_hold"])
    values["resolve_ok"] = int(resolves(lead, expect_up=False) and resolves(lag, expect_up=True))
    power = waves["power"]
    current = window_mean(power["time"], power["i(vdut)"], *POWER_WINDOW_S)
    values["power_uw"] = -current * power["v(vdd)"][0] * 1e6
    return values


def read_tables(folder):
    folder = Path(folder)
    record = read_search(folder / SEARCH)
    check_search(record)
    waves = {name: read_wrdata(folder / table, columns) for name, (table, columns) in TABLES.items()}
    return record, waves


def main():
    return post.run("bbpd_post", lambda folder: figures(*read_tables(folder)))


if __name__ == "__main__":
    sys.exit(main())
