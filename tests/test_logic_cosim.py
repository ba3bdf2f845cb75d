import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic_mirror as mirror  # noqa: E402

RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def figures(text):
    values = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0] in ("release_ns", "lock_ns"):
            values.setdefault(parts[0], float(parts[1]))
    if "release_ns" not in values:
        raise ValueError("the wrapper never released the divider")
    return values


@pytest.fixture(scope="module")
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")


def test_transistor_wrapper_compiles(icarus, tmp_path):
    done = subprocess.run(["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", str(tmp_path / "cosim.vvp"),
                           "-Ppll_logic_cosim.PRESET_TRIM=32", *RTL, str(ROOT / "tb/pll_logic_cosim.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_settling_wrapper_locks_from_the_restored_state(icarus, tmp_path):
    # 640 MHz at fine 30.3 with 1.47 MHz a code, the state the parameters of the harness give
    gain = 1.47e6
    assert mirror.trim_count(gain, 16) == 38
    f0 = 640e6 - 30.3 * gain
    (tmp_path / "dco_periods.txt").write_text("".join(f"{1e9 / (f0 + code * gain):.9f}\n" for code in range(64)))
    image = tmp_path / "settle.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_settling_cosim", "-o", str(image), *RTL,
                           str(ROOT / "tb/settling_cosim.sv"), str(ROOT / "tb/tb_settling_cosim.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    # rst_n rises at 2.1 ns, so edge 12 of ref is at 287.5 ns
    assert values["release_ns"] == pytest.approx(287.5)
    assert "lock_ns" in values and values["lock_ns"] - values["release_ns"] <= 4000.0
    assert "end lock 1 out_en 1" in run.stdout


def test_figures_reject_a_run_without_release():
    with pytest.raises(ValueError):
        figures("lock_ns = 100.0\n")
    assert figures("release_ns = 237.5\nlock_ns = 1837.5\n") == {"release_ns": 237.5, "lock_ns": 1837.5}
