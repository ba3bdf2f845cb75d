import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dco_post  # noqa: E402
from tests.bench_files import run_post  # noqa: E402


def write_table(folder, overlaps=(40.0, 40.0, 40.0, 40.0), top=700e6, step=0.08, span=0.15, spread=0.02):
    """Four range settings whose bands step down by `step`, with the band 3 to 4 overlap set."""
    table = {}
    for setting in range(len(overlaps)):
        f0 = top * (1 + 0.1 * setting)
        for band in range(16):
            table[(setting, band)] = (f0, f0 * (1 + span))
            f0 /= 1 + step

    # band 4 at fine 63 sets the overlap of bands 3 and 4
    for setting, overlap in enumerate(overlaps):
        upper0, _ = table[(setting, 3)]
        lower0, _ = table[(setting, 4)]
        table[(setting, 4)] = (lower0, upper0 + overlap / 100 * (upper0 - lower0))

    lines = ["range band fine freq_hz spread_pct"]
    for (setting, band), (f0, f63) in sorted(table.items()):
        lines.append(f"{setting} {band} 63 {f63:.12g} {spread:g}")
        lines.append(f"{setting} {band} 0 {f0:.12g} {-spread:g}")
    path = Path(folder) / dco_post.TABLE
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_answer(tmp_path):
    path = write_table(tmp_path, overlaps=(30.0, 30.0, 30.0, 30.0), top=700e6, step=0.08, span=0.15)
    values = dco_post.figures(dco_post.read_table(path))

    # band 15 of range 0 sits 15 steps below 700 MHz
    assert values["f_min_mhz"] == pytest.approx(700 / 1.08**15, rel=1e-6)
    assert values["f_max_mhz"] == pytest.approx(910 * 1.15, rel=1e-6)
    assert values["overlap_pct"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("overlaps", [(27.0, 45.0, 45.0, 45.0), (45.0, 45.0, 45.0, 27.0)])
def test_worst_range_setting_either_order(tmp_path, overlaps):
    path = write_table(tmp_path, overlaps=overlaps)
    values = dco_post.figures(dco_post.read_table(path))
    assert values["overlap_pct"] == pytest.approx(27.0, abs=1e-6)


def test_missing_table(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        dco_post.read_table(tmp_path / dco_post.TABLE)


def test_garbled_line(tmp_path):
    path = write_table(tmp_path)
    path.write_text(path.read_text() + "1 2 zero 5e8 0.01\n")
    with pytest.raises(ValueError, match="cannot parse"):
        dco_post.read_table(path)


def test_garbled_spread(tmp_path):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="has not settled"):
        dco_post.read_table(path)


def test_point_without_spread(tmp_path):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="expected 5 fields"):
        dco_post.read_table(path)


def test_point_of_a_run_that_stopped_early(tmp_path):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[9].split()
    lines[9] = " ".join(fields[:3] + ["0", "100"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="has no frequency"):
        dco_post.read_table(path)


@pytest.mark.parametrize("spread", [0.1, -0.1, 0.0])
def test_settled_points_pass(tmp_path, spread):
    path = write_table(tmp_path, overlaps=(30.0, 30.0, 30.0, 30.0), spread=spread)
    assert dco_post.figures(dco_post.read_table(path))["overlap_pct"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("spread", [0.12, -0.12])
def test_unsettled_point_fails_either_sign(tmp_path, spread):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[20] = lines[20].rsplit(" ", 1)[0] + f" {spread:g}"
    path.write_text("\n".join(lines) + "\n")
    setting, band, fine = lines[20].split()[:3]
    with pytest.raises(ValueError, match=f"range {setting}, band {band}, fine {fine} has not settled"):
        dco_post.read_table(path)


def test_missing_fine_end(tmp_path):
    path = write_table(tmp_path)
    kept = [line for line in path.read_text().splitlines() if not line.startswith("1 15 63 ")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="band 15 has no fine 63"):
        dco_post.read_table(path)


def test_missing_range_setting(tmp_path):
    path = write_table(tmp_path)
    kept = [line for line in path.read_text().splitlines() if not line.startswith("3 ")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="expected 0 to 3"):
        dco_post.read_table(path)


def test_missing_band_fails_in_overlap(tmp_path):
    path = write_table(tmp_path)
    kept = [line for line in path.read_text().splitlines() if not line.startswith("1 7 ")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="range 1, band 7"):
        dco_post.figures(dco_post.read_table(path))


def test_wrong_header(tmp_path):
    path = write_table(tmp_path)
    path.write_text("band range fine freq_hz spread_pct\n" + "\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(ValueError, match="first line"):
        dco_post.read_table(path)


def write_drift(folder, drifts=None, cold=400e6, spread=0.02):
    """Every ratio at one code, 1 % up from -40 to 125 C unless drifts gives its own change in %."""
    drifts = {ratio: 1.0 for ratio in range(8, 17)} | (drifts or {})
    lines = [dco_post.DRIFT_HEADER_LINE]
    for ratio, change in drifts.items():
        code = f"{ratio} {0 if ratio < 13 else 1} {16 - ratio} 30"
        lines.append(f"{code} -40 {cold:.12g} {spread:g}")
        lines.append(f"{code} 125 {cold * (1 + change / 100):.12g} {-spread:g}")
    path = Path(folder) / dco_post.DRIFT_TABLE
    path.write_text("\n".join(lines) + "\n")
    return path


def drift(path):
    return dco_post.drift_figures(dco_post.read_drift(path))


def test_drift_known_answer(tmp_path):
    values = drift(write_drift(tmp_path, drifts={12: 2.0}, cold=630e6))
    assert values["drift_pct"] == pytest.approx(2.0, rel=1e-9)
    assert values["drift_ratio"] == 12
    assert values["drift_spread_pct"] == pytest.approx(1.0, rel=1e-9)
    assert values["cold_mhz"] == pytest.approx(630.0, rel=1e-9)
    assert values["hot_mhz"] == pytest.approx(642.6, rel=1e-9)


@pytest.mark.parametrize("drifts", [{8: -5.0, 16: 4.0}, {8: 4.0, 16: -5.0}])
def test_drift_worst_ratio_either_order_and_sign(tmp_path, drifts):
    values = drift(write_drift(tmp_path, drifts=drifts))
    worst = min(drifts, key=lambda ratio: drifts[ratio])
    assert values["drift_pct"] == pytest.approx(-5.0, rel=1e-9)
    assert values["drift_ratio"] == worst
    assert values["drift_spread_pct"] == pytest.approx(9.0, rel=1e-9)


def test_drift_missing_ratio(tmp_path):
    path = write_drift(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("14 ")) + "\n")
    with pytest.raises(ValueError, match="no row for N = 14"):
        drift(path)


def test_drift_missing_end(tmp_path):
    path = write_drift(tmp_path)
    lines = path.read_text().splitlines()
    lines = [line for line in lines if not (line.startswith("9 ") and " 125 " in line)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="N = 9 has no row at 125"):
        drift(path)


def test_drift_failed_point(tmp_path):
    with pytest.raises(ValueError, match="no frequency"):
        drift(write_drift(tmp_path, drifts={10: -100.0}))


@pytest.mark.parametrize("spread", [0.5, -0.5])
def test_drift_unsettled_point(tmp_path, spread):
    with pytest.raises(ValueError, match="not settled"):
        drift(write_drift(tmp_path, spread=spread))


def test_drift_codes_must_agree(tmp_path):
    path = write_drift(tmp_path)
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("8 0 8 30", "8 0 8 31", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="different codes"):
        drift(path)


def test_drift_garbled_and_missing(tmp_path):
    path = write_drift(tmp_path)
    path.write_text(path.read_text().replace("400000000", "40x000000", 1))
    with pytest.raises(ValueError, match="cannot parse"):
        drift(path)
    path.unlink()
    with pytest.raises(ValueError, match="missing"):
        drift(path)


def test_script_prints_figures_and_fails_without_table(tmp_path):
    write_table(tmp_path, overlaps=(36.0, 33.0, 36.0, 36.0))
    write_drift(tmp_path)
    run = run_post("dco_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(printed) == {"f_min_mhz", "f_max_mhz", "overlap_pct", "drift_pct", "drift_ratio", "drift_spread_pct",
                            "cold_mhz", "hot_mhz"}
    assert float(printed["overlap_pct"]) == pytest.approx(33.0, abs=1e-4)
    assert float(printed["drift_pct"]) == pytest.approx(1.0, abs=1e-4)

    (tmp_path / dco_post.DRIFT_TABLE).unlink()
    run = run_post("dco_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr

    write_drift(tmp_path)
    (tmp_path / dco_post.TABLE).unlink()
    run = run_post("dco_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr
