import numpy as np
import pytest

from model import loop_bench
from model.spice_run import SimulationError, read_columns, read_raw, time_reversals_s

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
    result = loop_bench.transistor_figures(transistor(), VDD, 250e-12, F_OUT)
    assert result["sign_right"]
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert result["errors_ps"][0] > 2900


def test_transistor_run_wrong_count():
    assert loop_bench.transistor_figures(transistor(every=16), VDD, 250e-12, F_OUT)["count_right"]
    assert not loop_bench.transistor_figures(transistor(every=15), VDD, 250e-12, F_OUT)["count_right"]
    assert not loop_bench.transistor_figures(transistor(every=17), VDD, 250e-12, F_OUT)["count_right"]


def test_transistor_run_wrong_sign_or_size():
    assert not loop_bench.transistor_figures(transistor(step=250e-12), VDD, 250e-12, F_OUT)["sign_right"]
    assert not loop_bench.transistor_figures(transistor(step=-50e-12), VDD, 600e-12, F_OUT)["sign_right"]


def test_transistor_run_start_frequency():
    result = loop_bench.transistor_figures(transistor(), VDD, 250e-12, F_OUT * 1.0005)
    assert result["start_hz"] == pytest.approx(F_OUT, rel=1e-5)
    assert result["release_hz"] == pytest.approx(F_OUT, rel=1e-5)
    assert result["start_right"]
    assert not loop_bench.transistor_figures(transistor(), VDD, 250e-12, F_OUT * 1.002)["start_right"]
    assert not loop_bench.transistor_figures(transistor(), VDD, 250e-12, F_OUT / 1.002)["start_right"]


def test_transistor_run_without_cycles_before_release():
    waves = transistor()
    waves["rstb"] = np.where(waves["time"] > 20e-9, VDD, 0.0)
    with pytest.raises(ValueError):
        loop_bench.transistor_figures(waves, VDD, 250e-12, F_OUT)


def test_power_scale():
    assert loop_bench.transistor_figures(transistor(current=-2.5e-3), VDD, 250e-12, F_OUT)["power_mw"] == pytest.approx(4.5, rel=1e-3)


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


def raw_file(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())
    return path


def test_raw_file(tmp_path):
    table = [[0.0, 1.1, 0.2], [1e-9, 1.3, 0.4], [2e-9, 1.5, 0.1]]
    vectors = read_raw(raw_file(tmp_path / "good.raw", ["time", "v(xpll.vreg)", "xpll.xdco.ring1"], table))
    assert vectors["v(xpll.vreg)"][-1] == 1.5 and vectors["xpll.xdco.ring1"][1] == 0.4
    assert vectors["time"][1] == 1e-9


def test_raw_file_garbled(tmp_path):
    table = [[0.0, 1.1], [1e-9, 1.3]]
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(SimulationError):
        read_raw(raw_file(tmp_path / "short.raw", ["time", "vreg"], table, points=3))
    with pytest.raises(SimulationError):
        read_raw(raw_file(tmp_path / "names.raw", ["time", "vreg", "clk"], [[0.0, 1.1], [1e-9, 1.3], [2e-9, 1.2]]))
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nNo. Variables: 2\nNo. Points: 2\nValues:\n0 0\n")
    with pytest.raises(SimulationError):
        read_raw(text)
    with pytest.raises(SimulationError):
        read_raw(raw_file(tmp_path / "nan.raw", ["time", "vreg"], [[0.0, np.nan], [1e-9, 1.3]]))


def test_shared_nodes_keep_the_blocks_of_the_whole_deck():
    last = np.array([0.0, 0.5])
    vectors = {"time": last, "v(xpll.xdco.ring1)": last + 1, "xpll.vreg": last + 0.9, "V(XPLL.CLK)": last + 0.2,
               "clk_out": last, "xpll.xdivider_input.a": last, "bias_en": last, "vdd#branch": last,
               "xpll.xdco.xin1.msky130_fd_pr__nfet_01v8#body": last, "xpll.xlevel_shifter.x": last + 0.3}
    nodes = loop_bench.shared_nodes(vectors)
    assert nodes == {"xpll.xdco.ring1": 1.5, "xpll.vreg": 1.4, "xpll.clk": 0.7, "clk_out": 0.5, "xpll.xlevel_shifter.x": 0.8}


def test_trim_reaches_both_wrappers_only_when_given():
    base = loop_bench.logic_parameters((2, 0, 4274))
    assert base == {"RATIO": 16, "PRESET_BAND": 0, "PRESET_RANGE": 2, "PRESET_WORD": 4274}
    assert loop_bench.logic_parameters((2, 0, 4274), 37) == base | {"PRESET_TRIM": 37}


def test_words_after_reset(tmp_path):
    (tmp_path / "words.txt").write_text("0.000 x x 0\n12.644 8192 0 1\n37.644 8196 0 0\n62.644 8190 1 1\n")
    words = loop_bench.read_words(tmp_path)
    assert words["word"].tolist() == [8192, 8196, 8190]
    assert words["lock"].tolist() == [0, 0, 1] and words["up"].tolist() == [1, 0, 1]
    assert words["time_s"][0] == pytest.approx(12.644e-9)


def test_words_garbled(tmp_path):
    with pytest.raises(SimulationError):
        loop_bench.read_words(tmp_path)
    (tmp_path / "words.txt").write_text("12.644 8192 0 1\n37.644 x 0 0\n62.644 8190 1 1\n87.6 8190 1 1\n")
    with pytest.raises(SimulationError):
        loop_bench.read_words(tmp_path)
    (tmp_path / "words.txt").write_text("12.644 8192 0 1\n37.644 8192 0\n62.644 8190 1 1\n87.6 8190 1 1\n")
    with pytest.raises(SimulationError):
        loop_bench.read_words(tmp_path)


def test_time_reversals():
    text = ("Error: time reversal (4.38364988e-07->4.383489974e-07) in Icarus Shim VPI!\nother line\n"
            "Error: time reversal (2.870346469e-06->2.8702935e-06) in Icarus Shim VPI!\n")
    reversals = time_reversals_s(text)
    assert reversals * 1e12 == pytest.approx([16.0, 53.0], abs=0.1)
    assert time_reversals_s("\n".join(reversed(text.splitlines()))).max() * 1e12 == pytest.approx(53.0, abs=0.1)
    assert time_reversals_s("no reversal here\n").size == 0
    with pytest.raises(SimulationError):
        time_reversals_s("Error: time reversal (4.3e-07->) in Icarus Shim VPI!\n")


def test_nodesets_take_the_first_point_and_leave_held_nodes_out():
    first = np.array([0.25, 0.9])
    vectors = {"time": np.array([0.0, 1e-9]), "v(xregulator.amp_out)": first, "xdco.ring2": first + 1.0,
               "v(vdd)": first, "v(band0)": first, "v(fine5_source)": first, "v(enable_source)": first,
               "v(m.xdco.xin1.msky130_fd_pr__nfet_01v8#body)": first, "vdd#branch": first}
    lines = loop_bench.nodeset_lines(vectors).splitlines()
    assert lines == [".nodeset v(xdco.ring2)=1.25", ".nodeset v(xregulator.amp_out)=0.25"]
    assert loop_bench.nodeset_lines(vectors, held=("xdco.ring2",)) == ".nodeset v(xregulator.amp_out)=0.25"
    with pytest.raises(SimulationError):
        loop_bench.nodeset_lines({"time": first, "v(vdd)": first, "v(band1)": first})


def test_a_failed_stage_raises(tmp_path, monkeypatch):
    # the stage process finds no run folder state, so it must fail and leave no result behind
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path) if name == "SIGNOFF_DIR" else "1.8" if name == "SIGNOFF_VDD" else "x")
    corner = loop_bench.Corner.from_environment()
    (tmp_path / "loop_transistor.pkl").write_bytes(b"stale")
    with pytest.raises(SimulationError):
        loop_bench.run_stage(corner, "transistor")
    assert not (tmp_path / "loop_transistor.pkl").exists()


def test_code_periods_read_each_code(tmp_path, monkeypatch):
    corner = loop_bench.Corner("tt", VDD, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    decks = []

    def run(deck, log, lines):
        decks.append(deck.read_text())
        return lines

    monkeypatch.setattr(loop_bench, "ngspice", lambda deck, log: run(deck, log, "period_0 = 8.0e-08\nperiod_1 = 6.4e-08\n"))
    periods = loop_bench.code_periods(corner, 1, 2, [30, 31], {"xpll.vreg": 1.4}, cycles=40)
    assert periods == pytest.approx({30: 2.0e-9, 31: 1.6e-9}, rel=1e-12)
    control = decks[0].split(".control\n")[1]
    assert control.count("\ntran ") == 2 and "rise=42" in control

    monkeypatch.setattr(loop_bench, "ngspice", lambda deck, log: run(deck, log, "period_1 = 6.4e-08\n"))
    with pytest.raises(SimulationError):
        loop_bench.code_periods(corner, 1, 2, [30, 31], {"xpll.vreg": 1.4})


def test_switch_delay_known_answer_and_sign():
    low, high = 1 / 639.5e6, 1 / 641.0e6
    mean = (low + high) / 2
    # fine 39 to 40 switches in 8 units and 40 to 39 switches in 7, three DCO periods an efm_clk period
    assert loop_bench.switch_delay_s(mean + 2.5e-12, low, high, 39, 3) == pytest.approx(1e-12)
    assert loop_bench.switch_delay_s(mean - 2.5e-12, low, high, 39, 3) == pytest.approx(-1e-12)
    # fine 40 to 41 switches in 1 unit and 41 to 40 none
    assert loop_bench.switch_delay_s(mean + 2.5e-12, low, high, 40, 3) == pytest.approx(15e-12)
    # the static periods' order does not matter
    assert loop_bench.switch_delay_s(mean + 2.5e-12, high, low, 39, 3) == pytest.approx(1e-12)


def test_switch_delay_rejects_bad_input():
    for periods in ((float("nan"), 1e-9, 1e-9), (1e-9, -1e-9, 1e-9), (1e-9, 1e-9, 0.0), ("1e-9", 1e-9, 1e-9)):
        with pytest.raises(ValueError):
            loop_bench.switch_delay_s(*periods, 39, 3)
    with pytest.raises(ValueError):
        loop_bench.switch_delay_s(1e-9, 1e-9, 1e-9, 63, 3)
