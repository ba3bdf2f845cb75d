import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import regulator_noise_post as post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

FREQUENCY = np.logspace(3, 8, 51)
AMPLIFIER = "onoise.m.xregulator.xamp_fb.msky130_fd_pr__nfet_01v8"
DIVIDER = "onoise_r.xregulator.xdiv1.rbody"
REFERENCE = "onoise_q.xregulator.xref_pnp.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
ENABLE = "onoise_rbias_en"
PASS = "onoise.m.xregulator.xpass.msky130_fd_pr__pfet_01v8_lvt"


def write_noise(folder, total_scale=1.0):
    """A white 3 nV amplifier, a 20 nV divider above a 100 kHz pole, a 1 nV pass device and two 0.5 nV parts, with their generators."""
    amplifier = np.full(FREQUENCY.size, 3e-9)
    divider = 20e-9 / np.sqrt(1 + (FREQUENCY / 1e5) ** 2)
    passing = np.full(FREQUENCY.size, 1e-9)
    small = np.full(FREQUENCY.size, 0.5e-9)
    columns = {
        "frequency": FREQUENCY,
        "inoise_spectrum": np.full(FREQUENCY.size, 1e-9),
        "onoise_spectrum": total_scale * np.sqrt(amplifier ** 2 + divider ** 2 + passing ** 2 + 2 * small ** 2),
        REFERENCE: small,
        REFERENCE + "_ic": small,
        ENABLE + "_thermal": small * 0.8,
        ENABLE + "_1overf": small * 0.6,
        AMPLIFIER: amplifier,
        AMPLIFIER + ".id": amplifier * 0.9,
        AMPLIFIER + ".1overf": amplifier * 0.4,
        DIVIDER: divider,
        DIVIDER + "_thermal": divider,
        PASS: passing,
        PASS + ".id": passing,
    }
    write_wrdata(Path(folder) / post.NOISE_TABLE, columns)


def write_impedance(folder, impedance):
    frequency = np.logspace(4, 8, 161)
    write_wrdata(Path(folder) / post.IMPEDANCE_TABLE, {"frequency": frequency, "zout": impedance(frequency)})


def peak(f, hz, ohm, width=0.2):
    return ohm * np.exp(-(np.log10(f / hz) / width) ** 2)


def write_operating(folder, text="vreg_v iload_ma\n1.4 1.02\n"):
    (Path(folder) / post.OPERATING_TABLE).write_text(text)


def write_bench(folder, impedance=lambda f: 10 + peak(f, 2e6, 70)):
    write_noise(folder)
    write_impedance(folder, impedance)
    write_operating(folder)


def test_known_answer(tmp_path):
    write_bench(tmp_path)
    values = post.figures(tmp_path)
    divider_1m = 20 / np.sqrt(1 + 10 ** 2)
    assert values["noise_1m_nv"] == pytest.approx(np.sqrt(9 + divider_1m ** 2 + 1.5), rel=1e-6)
    assert values["noise_10k_nv"] == pytest.approx(np.sqrt(9 + 400 / 1.01 + 1.5), rel=1e-6)
    assert values["noise_10m_nv"] == pytest.approx(np.sqrt(9 + 400 / (1 + 100 ** 2) + 1.5), rel=1e-6)
    assert values["zout_max_ohm"] == pytest.approx(80, rel=1e-3)
    assert values["zout_peak_mhz"] == pytest.approx(2, rel=0.03)
    assert values["zout_1m_ohm"] == pytest.approx(10 + peak(1e6, 2e6, 70), rel=1e-3)
    assert values["vreg_v"] == 1.4
    assert values["iload_ma"] == 1.02


def test_contributors_ranked_by_device(tmp_path):
    write_bench(tmp_path)
    post.figures(tmp_path)
    lines = (tmp_path / post.CONTRIBUTORS).read_text().splitlines()
    assert len(lines) == 4
    # the divider leads at 10 khz and the amplifier at 10 mhz, each generator folded into its device
    assert lines[0].split(": ")[1].startswith("xregulator.xdiv1 19.9")
    assert lines[3].split(": ")[1].startswith("xregulator.xamp_fb 3.00")
    assert "xregulator.xref_pnp 0.50" in lines[3] and "rbias_en_thermal 0.40" in lines[3]
    assert ".1overf" not in lines[3] and "rbody_thermal" not in lines[0] and "_ic" not in lines[3]


@pytest.mark.parametrize("first, second", [(90, 60), (60, 90)])
def test_worst_peak_in_either_order(tmp_path, first, second):
    write_bench(tmp_path, lambda f: 5 + peak(f, 2e5, first, 0.1) + peak(f, 5e6, second, 0.1))
    values = post.figures(tmp_path)
    assert values["zout_max_ohm"] == pytest.approx(5 + max(first, second), rel=1e-3)
    assert values["zout_peak_mhz"] == pytest.approx(0.2 if first > second else 5, rel=0.03)


def test_impedance_outside_the_band_is_ignored(tmp_path):
    write_bench(tmp_path, lambda f: 20 + peak(f, 2e4, 500, 0.1) + peak(f, 3e7, 500, 0.1))
    values = post.figures(tmp_path)
    assert values["zout_max_ohm"] < 30
    assert values["zout_max_ohm"] == pytest.approx(20 + peak(1e7, 3e7, 500, 0.1), rel=1e-2)


def test_short_sweep_fails(tmp_path):
    write_bench(tmp_path)
    frequency = np.logspace(5, 8, 61)
    write_wrdata(tmp_path / post.IMPEDANCE_TABLE, {"frequency": frequency, "zout": np.full(frequency.size, 10.0)})
    with pytest.raises(ValueError, match="does not span"):
        post.figures(tmp_path)


def test_contributions_that_miss_the_total_fail(tmp_path):
    write_bench(tmp_path)
    write_noise(tmp_path, total_scale=2.0)
    with pytest.raises(ValueError, match="add up"):
        post.figures(tmp_path)


def test_missing_point_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / post.NOISE_TABLE
    lines = path.read_text().splitlines()
    del lines[1 + 30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="1e\\+06"):
        post.figures(tmp_path)


@pytest.mark.parametrize("table", [post.NOISE_TABLE, post.IMPEDANCE_TABLE, post.OPERATING_TABLE])
def test_missing_table(tmp_path, table):
    write_bench(tmp_path)
    (tmp_path / table).unlink()
    with pytest.raises(ValueError, match="missing"):
        post.figures(tmp_path)


def test_missing_total_column(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / post.NOISE_TABLE
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_spectra", 1))
    with pytest.raises(ValueError, match="onoise_spectrum"):
        post.figures(tmp_path)


def test_garbled_row(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / post.IMPEDANCE_TABLE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="cannot parse"):
        post.figures(tmp_path)


def test_garbled_operating_point(tmp_path):
    write_bench(tmp_path)
    write_operating(tmp_path, "vreg_v iload_ma\n1.4\n")
    with pytest.raises(ValueError, match="one row"):
        post.figures(tmp_path)


def test_script_prints_figures_and_fails_without_table(tmp_path):
    write_bench(tmp_path)
    run = run_post("regulator_noise_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == ["noise_10k_nv", "noise_100k_nv", "noise_1m_nv", "noise_10m_nv",
                             "zout_max_ohm", "zout_peak_mhz", "zout_1m_ohm", "vreg_v", "iload_ma"]

    (tmp_path / post.NOISE_TABLE).unlink()
    run = run_post("regulator_noise_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr
