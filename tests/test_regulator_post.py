import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import regulator_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

TAU = 100e-9
ENABLE = 50.05e-9


def settling(t, tau):
    return np.where(t > ENABLE, 1 - np.exp(-(t - ENABLE) / tau), 0.0)


def write_bench(folder, rail_mv=20.0, output_mv=0.2, supply_ma=2.2, load_ma=2.0, tau_reg=TAU / 2, tau_dco=TAU / 4):
    """Regulator start-up with a 100 ns time constant, the bias currents with their own, then the rail sine from 4 us on."""
    t = np.linspace(0, 5e-6, 10001)
    sine = np.where(t >= 4e-6, np.sin(2 * np.pi * 10e6 * (t - 4e-6)), 0.0)
    vreg = 1.4 * settling(t, TAU)
    columns = {
        "time": t,
        "v(vdd)": 1.8 + rail_mv * 1e-3 * sine,
        "v(bias_en)": np.interp(t, [0, 50e-9, 50.1e-9, 5e-6], [0, 0, 1.8, 1.8]),
        "v(vreg)": vreg + output_mv * 1e-3 * np.roll(sine, 7),
        "v(iref_reg_in)": np.full(t.size, 1.25),
        "i(viref_reg)": 10e-6 * settling(t, tau_reg),
        "i(viref_dco)": 20e-6 * settling(t, tau_dco),
        "i(vdd)": np.full(t.size, -supply_ma * 1e-3),
        "i(vload)": np.full(t.size, load_ma * 1e-3),
    }
    path = Path(folder) / regulator_post.TABLE
    write_wrdata(path, columns)
    return path


def figures(path):
    return regulator_post.figures(regulator_post.read_wrdata(path, regulator_post.COLUMNS))


def test_known_answer(tmp_path):
    values = figures(write_bench(tmp_path))
    assert values["vreg_v"] == pytest.approx(1.4, abs=1e-6)
    assert values["vref_v"] == pytest.approx(1.25, rel=1e-9)
    # the 1 % band of an exponential is reached after ln(100) time constants
    assert values["startup_us"] == pytest.approx(TAU * np.log(100) * 1e6, rel=1e-3)
    assert values["iref_reg_ua"] == pytest.approx(10.0, rel=1e-9)
    assert values["iref_dco_ua"] == pytest.approx(20.0, rel=1e-9)
    assert values["power_mw"] == pytest.approx(0.2 * 1.8, rel=1e-6)
    assert values["psrr_db"] == pytest.approx(40.0, abs=0.01)
    assert values["iload_ma"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("slow", ["reg", "dco"])
def test_startup_waits_for_the_slowest_current(tmp_path, slow):
    taus = {"tau_reg": TAU / 2, "tau_dco": TAU / 2}
    taus[f"tau_{slow}"] = 3 * TAU
    values = figures(write_bench(tmp_path, **taus))
    assert values["startup_us"] == pytest.approx(3 * TAU * np.log(100) * 1e6, rel=1e-3)


def test_rejection_sign_and_scale(tmp_path):
    assert figures(write_bench(tmp_path, output_mv=10.0))["psrr_db"] == pytest.approx(6.02, abs=0.01)
    assert figures(write_bench(tmp_path, output_mv=40.0))["psrr_db"] == pytest.approx(-6.02, abs=0.01)


def test_flat_output_has_no_rejection_figure(tmp_path):
    with pytest.raises(ValueError, match="rejection"):
        figures(write_bench(tmp_path, output_mv=0.0))


def test_missing_table(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path / regulator_post.TABLE)


def test_missing_column(tmp_path):
    path = write_bench(tmp_path)
    path.write_text(path.read_text().replace("i(vload)", "i(vlod)", 1))
    with pytest.raises(ValueError, match="i\\(vload\\)"):
        figures(path)


def test_garbled_row(tmp_path):
    path = write_bench(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="cannot parse"):
        figures(path)


def test_script_prints_figures_and_fails_without_table(tmp_path):
    write_bench(tmp_path)
    run = run_post("regulator_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == ["vreg_v", "vref_v", "startup_us", "iref_reg_ua", "iref_dco_ua",
                             "power_mw", "psrr_db", "iload_ma"]
    assert float(printed["vreg_v"]) == pytest.approx(1.4, abs=1e-5)

    (tmp_path / regulator_post.TABLE).unlink()
    run = run_post("regulator_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr
