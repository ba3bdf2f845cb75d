import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bbpd_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

REF_EDGE = 100e-12
DIV_EDGE = 60e-12


def search(flip=3.7e-12, steps=11):
    """The deck's bisection against a detector that flips at delay flip, midpoints to six digits."""
    lead, lag = -50e-12, 50e-12
    record = [("lead", lead, 0), ("lag", lag, 1)]
    for _ in range(steps):
        middle = float(f"{(lead + lag) / 2:.6g}")
        up = int(middle > flip)
        record.append(("search", middle, up))
        if up:
            lag = middle
        else:
            lead = middle
    return record


def write_search(folder, record):
    lines = [" ".join(bbpd_post.HEADER)] + [f"{phase} {delay:.6g} {up}" for phase, delay, up in record]
    path = Path(folder) / bbpd_post.SEARCH
    path.write_text("\n".join(lines) + "\n")
    return path


def wave(edges, stop, t=None):
    """Pulses that rise and fall linearly over duration, high for high_for after each start."""
    times, volts = [0.0], [0.0]
    for start, duration, high_for in edges:
        times += [start, start + duration, start + duration + high_for, start + 2 * duration + high_for]
        volts += [0.0, 1.8, 1.8, 0.0]
    times.append(stop)
    volts.append(volts[-1])
    return np.array(times), np.array(volts)


def on_grid(stop, **signals):
    grid = np.unique(np.concatenate([np.linspace(0, stop, 2001)] + [times for times, _ in signals.values()]))
    columns = {"time": grid, "v(vdd)": np.full(grid.size, 1.8)}
    for name, (times, volts) in signals.items():
        columns[name] = np.interp(grid, times, volts)
    return columns


def write_split(folder, name, columns, read=1.7e-9):
    """A resolution run as the deck writes it, a decision run to read and a hold run after it."""
    decision = columns["time"] <= read
    hold = columns["time"] >= read
    write_wrdata(folder / bbpd_post.TABLES[name][0], {key: value[decision] for key, value in columns.items()})
    held = {key: value[hold] for key, value in columns.items()}
    held["time"] = held["time"] - read
    write_wrdata(folder / bbpd_post.TABLES[f"{name}_hold"][0], held)


def write_bench(folder, offset=4e-12, lead_settles=True, lag_settles=True, current_ua=20.0, preset=True):
    folder = Path(folder)
    write_search(folder, search())

    # ref edge at 0.2 ns, div crossing half swing offset later
    ref = wave([(0.2e-9, REF_EDGE, 12.5e-9)], 1.7e-9)
    div_start = 0.2e-9 + REF_EDGE / 2 + offset - DIV_EDGE / 2
    div = wave([(div_start, DIV_EDGE, 3e-9)], 1.7e-9)
    write_wrdata(folder / bbpd_post.TABLES["balance"][0], on_grid(1.7e-9, **{"v(ref)": ref, "v(div)": div}))

    # latch and up start at the opposite answer and settle 2 ns after the ref edge, or stay
    ref = wave([(0.2e-9, REF_EDGE, 12.5e-9)], 14.2e-9)
    for name, settles, high in (("lead", lead_settles, False), ("lag", lag_settles, True)):
        start = 1.8 * (high != preset)
        final = 1.8 * high if settles else start
        latch = (np.array([0.0, 1.2e-9, 1.3e-9, 14.2e-9]), np.array([start, start, final, final]))
        columns = on_grid(14.2e-9, **{"v(ref)": ref, "v(xdut.q)": latch, "v(up)": latch})
        write_split(folder, name, columns)

    # supply current in the power window, ten times more outside
    t = np.unique(np.concatenate([np.linspace(0, 25.2e-9, 2000), bbpd_post.POWER_WINDOW_S]))
    inside = (t >= bbpd_post.POWER_WINDOW_S[0]) & (t <= bbpd_post.POWER_WINDOW_S[1])
    write_wrdata(folder / bbpd_post.TABLES["power"][0], {
        "time": t, "v(vdd)": np.full(t.size, 1.8),
        "i(vdut)": np.where(inside, -current_ua * 1e-6, -10 * current_ua * 1e-6)})


def figures(folder):
    return bbpd_post.figures(*bbpd_post.read_tables(folder))


# search record

def test_search_brackets_the_flip():
    lead, lag = bbpd_post.check_search(search(flip=3.7e-12))
    assert lead < 3.7e-12 < lag
    assert lag - lead == pytest.approx(100e-12 / 2**11, rel=1e-3)


@pytest.mark.parametrize("flip", [-49e-12, -0.01e-12, 0.01e-12, 49e-12])
def test_search_across_the_range(flip):
    lead, lag = bbpd_post.check_search(search(flip=flip))
    assert lead < flip < lag


def test_search_without_a_flip():
    record = search()
    record[0] = ("lead", -50e-12, 1)
    with pytest.raises(ValueError, match="no flip"):
        bbpd_post.check_search(record)


def test_search_with_swapped_ends():
    record = search()
    record[0], record[1] = ("lead", -50e-12, 1), ("lag", 50e-12, 0)
    with pytest.raises(ValueError, match="no flip"):
        bbpd_post.check_search(record)


def test_search_too_short():
    with pytest.raises(ValueError, match="bracket"):
        bbpd_post.check_search(search(steps=9))


def test_search_not_monotonic():
    # a last step that decided up well below the flip
    record = search(flip=3.7e-12) + [("search", -20e-12, 1)]
    with pytest.raises(ValueError, match="monotonic"):
        bbpd_post.check_search(record)


def test_search_step_off_the_middle():
    record = search(flip=3.7e-12)
    phase, delay, up = record[5]
    record[5] = (phase, delay + 1e-12, up)
    with pytest.raises(ValueError, match="middle"):
        bbpd_post.check_search(record)


def test_search_with_swapped_update():
    # a deck that moved the wrong end would have tried 25 ps after an up at 0 ps
    record = [("lead", -50e-12, 0), ("lag", 50e-12, 1), ("search", 0.0, 1), ("search", 25e-12, 1)]
    with pytest.raises(ValueError, match="middle"):
        bbpd_post.check_search(record)


@pytest.mark.parametrize("line, match", [
    ("search 1e-12", "3 fields"),
    ("search 1e-12 yes", "cannot parse"),
    ("search 1e-12 2", "up 0 or 1"),
    ("probe 1e-12 1", "unknown phase"),
    ("search nan 1", "finite"),
])
def test_garbled_search_line(tmp_path, line, match):
    path = write_search(tmp_path, search())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError, match=match):
        bbpd_post.read_search(path)


def test_missing_search(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        bbpd_post.read_search(tmp_path / bbpd_post.SEARCH)


def test_search_header(tmp_path):
    path = write_search(tmp_path, search())
    path.write_text("delay_s phase up\n" + "\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="first line"):
        bbpd_post.read_search(path)


# figures

@pytest.mark.parametrize("offset", [4e-12, -7e-12])
def test_known_answer_and_sign(tmp_path, offset):
    write_bench(tmp_path, offset=offset)
    values = figures(tmp_path)
    assert values["offset_ps"] == pytest.approx(offset * 1e12, abs=1e-6)
    # 10 to 90 % of a linear ramp
    assert values["ref_edge_ps"] == pytest.approx(0.8 * REF_EDGE * 1e12, rel=1e-6)
    assert values["div_edge_ps"] == pytest.approx(0.8 * DIV_EDGE * 1e12, rel=1e-6)
    assert values["resolve_ok"] == 1
    assert values["power_uw"] == pytest.approx(20.0 * 1.8, rel=1e-6)


@pytest.mark.parametrize("lead, lag", [(False, True), (True, False), (False, False)])
def test_unresolved_side(tmp_path, lead, lag):
    write_bench(tmp_path, lead_settles=lead, lag_settles=lag)
    assert figures(tmp_path)["resolve_ok"] == 0


def test_hold_run_that_does_not_continue(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / bbpd_post.TABLES["lag_hold"][0]
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[3] = "0"
    path.write_text("\n".join([lines[0], " ".join(fields)] + lines[2:]) + "\n")
    with pytest.raises(ValueError, match="hold run starts"):
        figures(tmp_path)


def test_resolution_without_its_preset(tmp_path):
    # latch already at the answer when the run starts
    write_bench(tmp_path, preset=False)
    assert figures(tmp_path)["resolve_ok"] == 0


@pytest.mark.parametrize("name", list(bbpd_post.TABLES))
def test_missing_run(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / bbpd_post.TABLES[name][0]).unlink()
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path)


def test_script_prints_figures_and_fails_on_a_bad_search(tmp_path):
    write_bench(tmp_path)
    run = run_post("bbpd_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == ["offset_ps", "ref_edge_ps", "div_edge_ps", "resolve_ok", "power_uw"]
    assert float(printed["offset_ps"]) == pytest.approx(4.0, abs=1e-4)

    write_search(tmp_path, search(steps=6))
    run = run_post("bbpd_post", tmp_path)
    assert run.returncode != 0
    assert "bracket" in run.stderr
