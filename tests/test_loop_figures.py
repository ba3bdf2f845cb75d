import numpy as np
import pytest

from model import loop_bench
from model.spice_run import SimulationError, read_columns

VDD = 1.8
F_OUT = 640e6
F_REF = 40e6


def clock(time, frequency, wander=0.0):
    return VDD / 2 * (1 + np.sin(2 * np.pi * (time - wander) * frequency))


def settling(tie_pp=20e-12, lock_at=2.0e-6, frequency=F_OUT, lock_falls_at=None):
    time = np.arange(0, loop_bench.STOP_S, 50e-12)
    lock = np.where(time > lock_at, VDD, 0.0)
    if lock_falls_at is not None:
        lock[time > lock_falls_at] = 0.0
    waves = {"time": time, "ref": clock(time, F_REF), "div": clock(time, F_REF, 30e-12), "lock_flag": lock}
    count = np.arange(int(loop_bench.STOP_S * frequency))
    ideal = count / frequency
    edges = ideal + tie_pp / 2 * np.sin(2 * np.pi * 2.5e6 * ideal)
    return waves, edges


def test_settling_run_figures():
    result = loop_bench.figures(*settling(), VDD)
    assert result["locked"] == 1
    assert result["tie_pp_ps"] == pytest.approx(20, abs=0.5)
    assert result["lock_us"] == pytest.approx(2.0, abs=0.01)
    assert np.median(result["errors_ps"]) == pytest.approx(30, abs=1)


def test_tie_scales_with_wander():
    assert loop_bench.figures(*settling(tie_pp=10e-12), VDD)["tie_pp_ps"] == pytest.approx(10, abs=0.5)
    assert loop_bench.figures(*settling(tie_pp=40e-12), VDD)["tie_pp_ps"] == pytest.approx(40, abs=0.5)


def test_late_or_lost_lock_is_not_locked():
    assert loop_bench.figures(*settling(lock_at=4.0e-6), VDD)["locked"] == 0
    assert loop_bench.figures(*settling(lock_falls_at=4.5e-6), VDD)["locked"] == 0
    assert loop_bench.figures(*settling(lock_at=1.0), VDD)["locked"] == 0


def test_wrong_frequency_is_not_locked():
    assert loop_bench.figures(*settling(frequency=F_OUT * 1.002), VDD)["locked"] == 0
    assert loop_bench.figures(*settling(frequency=F_OUT * 0.998), VDD)["locked"] == 0


def test_missing_edges_fail():
    waves, edges = settling()
    with pytest.raises(ValueError):
        loop_bench.figures(waves, edges[:10], VDD)


def transistor(count=16, step=-250e-12, current=-5e-3, start_error=3e-9, every=None):
    """Ten reference cycles: clk at 640 MHz, div every `count` clk edges, its error falling by `step` a cycle."""
    time = np.arange(0, 450e-9, 20e-12)
    release = 160.3e-9
    period = 1 / F_OUT
    clk_edges = np.arange(0, 450e-9, period) + 0.2e-9
    first = clk_edges[clk_edges > release][count - 1]
    div_edges, error = [], start_error
    ref_edges = np.arange(12.5e-9, 450e-9, 1 / F_REF)
    reference = ref_edges[np.argmin(abs(ref_edges - first))]
    for index in range(12):
        div_edges.append(reference + index / F_REF + error)
        error = max(error + step, 0.0) if step < 0 else error + step
    div_edges = np.array(div_edges)
    if every:
        later = clk_edges[clk_edges > release]
        div_edges = later[count - 1::every][:12] + 0.15e-9
    div = np.zeros_like(time)
    for edge in div_edges:
        div[(time >= edge) & (time < edge + 5 * period)] = VDD
    waves = {"time": time, "clk": clock(time - 0.2e-9 + period / 4 * 0, F_OUT), "div": div,
             "ref": clock(time - 12.5e-9 + 1 / F_REF / 4, F_REF), "rstb": np.where(time > release, VDD, 0.0),
             "supply_current": np.full(time.size, current)}
    return waves


def test_transistor_run_right_count_and_sign():
    result = loop_bench.transistor_figures(transistor(), VDD, 250e-12)
    assert result["sign_right"]
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert result["errors_ps"][0] > 2900


def test_transistor_run_wrong_count():
    assert loop_bench.transistor_figures(transistor(every=16), VDD, 250e-12)["count_right"]
    assert not loop_bench.transistor_figures(transistor(every=15), VDD, 250e-12)["count_right"]
    assert not loop_bench.transistor_figures(transistor(every=17), VDD, 250e-12)["count_right"]


def test_transistor_run_wrong_sign_or_size():
    assert not loop_bench.transistor_figures(transistor(step=250e-12), VDD, 250e-12)["sign_right"]
    assert not loop_bench.transistor_figures(transistor(step=-50e-12), VDD, 600e-12)["sign_right"]


def test_power_scale():
    assert loop_bench.transistor_figures(transistor(current=-2.5e-3), VDD, 250e-12)["power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_waveform_file_checks(tmp_path):
    names = ["clk_out", "lock_flag"]
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "absent.dat", names)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n1e-9 x 2\n" * 20)
    with pytest.raises(SimulationError):
        read_columns(garbled, names)
    short = tmp_path / "short.dat"
    short.write_text("0 1\n" * 20)
    with pytest.raises(SimulationError):
        read_columns(short, names)
    good = tmp_path / "good.dat"
    good.write_text("".join(f"{n * 1e-9} {n} {2 * n}\n" for n in range(20)))
    columns = read_columns(good, names)
    assert columns["lock_flag"][3] == 6 and columns["clk_out"][3] == 3


def whole(tie_pp=20e-12, lock_at=2.0e-6, frequency=F_OUT, current=-5e-3):
    time = np.arange(0, loop_bench.STOP_S, 1 / frequency / 100)
    wander = tie_pp / 2 * np.sin(2 * np.pi * 2.5e6 * time)
    return {"time": time, "clk_out": clock(time, frequency, wander), "lock_flag": np.where(time > lock_at, VDD, 0.0),
            "div": clock(time, F_REF, 40e-12), "ref": clock(time, F_REF), "supply_current": np.full(time.size, current)}


def test_whole_run_figures():
    result = loop_bench.whole_run_figures(whole(), VDD)
    assert result["locked"] == 1
    assert result["tie_pp_ps"] == pytest.approx(20, abs=1)
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert np.median(result["errors_ps"]) == pytest.approx(40, abs=1)
    assert loop_bench.whole_run_figures(whole(tie_pp=40e-12), VDD)["tie_pp_ps"] == pytest.approx(40, abs=1)
    assert loop_bench.whole_run_figures(whole(current=-2.5e-3), VDD)["power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_whole_run_not_locked():
    assert loop_bench.whole_run_figures(whole(lock_at=4e-6), VDD)["locked"] == 0
    assert loop_bench.whole_run_figures(whole(frequency=F_OUT * 1.002), VDD)["locked"] == 0
