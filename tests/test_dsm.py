import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import dsm, efm  # noqa: E402
from model.price import raised_floor, raised_floor_db, shaped_autocorrelation  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?)$")
PUBLISHED = dict(a0=0.005, a1=1.01, a2=0.011, a3=0.0011, level=1 / 128, qnob=4)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"unparsed bench line: {line!r}")
        if match.group(1) in figures:
            raise ValueError(f"figure {match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    return figures


# bench output
def test_bench_lines(monkeypatch, capsys):
    # the 509^3 run belongs to the bench, so a small case of the same procedure stands in
    original = dsm.shortest_return
    monkeypatch.setattr(dsm, "shortest_return",
                        lambda *args: original(16, 3, 32, 1, 2, np.random.default_rng(1)))
    dsm.main()
    figures = parse_figures(capsys.readouterr().out)
    assert set(figures) == {"cycle_cases", "cycle_misses", "plain_m9_cycle", "hk_m9_cycle",
                            "price_floor_db"}
    assert figures["cycle_misses"] == 0
    assert figures["cycle_cases"] > 500_000
    assert figures["plain_m9_cycle"] == 4
    assert figures["hk_m9_cycle"] == 31 ** 3
    assert abs(figures["price_floor_db"] + 64) < 0.5


def test_garbled_line_rejected():
    with pytest.raises(ValueError):
        parse_figures("cycle_misses = 0\nhk_m9_cycle: 131872229\n")


# cycle measurements
def test_largest_primes():
    assert [dsm.largest_prime_below(m) for m in (8, 16, 32, 256, 512)] == [7, 13, 31, 251, 509]


def test_survey_counts_misses():
    states = dsm.all_states(2, 16)
    assert dsm.survey([1, 5, 12], 2, 16, 3, lambda x: states) == (3 * len(states), 0)
    cases, misses = dsm.survey([1, 2, 4], 2, 16, 0, lambda x: states)
    assert cases == 3 * len(states) and misses == cases


def test_all_states_cover_every_register():
    states = dsm.all_states(2, 8)
    assert states.shape == (8 * 8 * 5, 3)
    assert states[:, 0].min() == -3 and states[:, 0].max() == 4
    assert set(states[:, 2]) == {-1, 0, 1, 2, 3}


def test_shortest_return_known_answers():
    rng = np.random.default_rng(1)
    assert dsm.shortest_return(16, 3, 32, 1, 3, rng) == 31 ** 3
    assert dsm.shortest_return(256, 3, 512, 0, 1, rng) == 4
    assert dsm.shortest_return(4, 1, 8, 0, 2, rng) == 2


# Price's-theorem floor
def test_published_floor():
    assert raised_floor_db(**PUBLISHED) == pytest.approx(-64.19, abs=0.02)


def test_doubled_square_term_raises_floor_by_six_db():
    doubled = dict(PUBLISHED, a2=2 * PUBLISHED["a2"])
    assert raised_floor_db(**doubled) - raised_floor_db(**PUBLISHED) == pytest.approx(6.0, abs=0.1)
    assert raised_floor_db(**dict(PUBLISHED, a2=PUBLISHED["a2"] / 2)) < raised_floor_db(**PUBLISHED) - 5.5


def test_finer_quantizer_lowers_floor():
    assert raised_floor_db(**dict(PUBLISHED, qnob=5)) < raised_floor_db(**PUBLISHED) - 10


def test_linear_stage_has_no_floor():
    assert raised_floor(0.0, 1.0, 0.0, 0.0, 1 / 128, 4) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        raised_floor_db(0.0, 1.0, 0.0, 0.0, 1 / 128, 4)


def test_shaped_autocorrelation_of_third_order():
    assert shaped_autocorrelation(3, 1.0) == [20, -15, 6, -1]


@pytest.mark.parametrize("change", [dict(qnob=0), dict(qnob="4"), dict(qnob=4.0), dict(a2=float("nan")),
                                    dict(level="1/128"), dict(a3=None)])
def test_bad_price_arguments_rejected(change):
    with pytest.raises(ValueError):
        raised_floor_db(**dict(PUBLISHED, **change))


def test_product_inputs_avoid_zero():
    inputs = sorted(set(int(x) for x in efm.scaled_fraction(np.arange(256))))
    assert inputs == list(range(1, 251))
