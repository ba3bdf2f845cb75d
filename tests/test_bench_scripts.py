import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import divider_bench, supply_bench  # noqa: E402
from model.spice_run import SimulationError  # noqa: E402


# divider deck a frequency at a time

def test_divider_deck_keeps_one_frequency():
    text = divider_bench.DECK.read_text()
    deck = divider_bench.frequency_deck(text, 640, "/corner/header.spice", "/corner/cells.spice")
    assert "foreach fmhz 640\n" in deck
    assert "foreach fmhz 250" not in deck
    assert deck.startswith('* divider at 640 MHz\n.include "/corner/header.spice"\n.include "/corner/cells.spice"\n')
    assert text.split("\n", 1)[0] not in deck


def test_divider_deck_without_sweep_fails():
    text = divider_bench.DECK.read_text().replace("foreach fmhz 250 640 1000", "foreach fmhz")
    with pytest.raises(SimulationError):
        divider_bench.frequency_deck(text, 640, "h", "n")


def test_divider_deck_with_two_sweeps_fails():
    text = divider_bench.DECK.read_text().replace(".endc", "foreach fmhz 250 640\nend\n.endc")
    with pytest.raises(SimulationError):
        divider_bench.frequency_deck(text, 250, "h", "n")


# supply codes and final decks

def write_codes(folder, lines):
    path = Path(folder) / supply_bench.CODES
    path.write_text("target_mhz range band fine\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_supply_codes_by_target(tmp_path):
    codes = supply_bench.read_codes(write_codes(tmp_path, ["640 2 7 31", "320 0 12 40"]))
    assert codes == {640: (2, 7, 31), 320: (0, 12, 40)}


@pytest.mark.parametrize("lines", [["640 2 7 31"], ["320 0 12 40"], ["640 2 7", "320 0 12 40"], ["640 2 7 x", "320 0 12 40"]])
def test_supply_codes_missing_or_garbled_fail(tmp_path, lines):
    with pytest.raises(SimulationError):
        supply_bench.read_codes(write_codes(tmp_path, lines))


def test_supply_codes_absent_fail(tmp_path):
    with pytest.raises(SimulationError):
        supply_bench.read_codes(tmp_path / supply_bench.CODES)


def test_supply_circuit_sets_codes_and_ripple():
    body = supply_bench.circuit(supply_bench.DECK)
    assert ".control" not in body and ".endc" not in body and "\n.end\n" not in body
    coded = supply_bench.with_parameters(body, {"ripple": "20m", "rcode": 2, "bcode": 7, "fcode": 31})
    assert ".param ripple=20m tripple=0" in coded
    assert ".param rcode=2 bcode=7 fcode=31" in coded


def test_supply_unknown_parameter_fails():
    body = supply_bench.circuit(supply_bench.DECK)
    with pytest.raises(SimulationError):
        supply_bench.with_parameters(body, {"gain": 1})


class TableSearch:
    """Frequencies of a made-up DCO: each range 1.25 times the one below, each band 0.95 of the one before,
    fine 63 1.14 times fine 0, linear in the code; points it marks slow read 0 Hz."""

    def __init__(self, base_hz=300e6, slow=()):
        self.base_hz, self.slow, self.points = base_hz, set(slow), []

    def frequency(self, range_trim, band, fine):
        low = self.base_hz * 1.25 ** range_trim * 1.8 * 0.95 ** band
        return low * (1 + 0.14 * fine / 63)

    def frequencies(self, points, estimates, slowest):
        assert len(points) == len(estimates)
        self.points += points
        return {point: 0.0 if point in self.slow else self.frequency(*point) for point in points}


def test_supply_search_takes_the_stored_codes():
    search = TableSearch()
    codes = supply_bench.stored_codes(search, [640e6, 320e6])
    for target, (range_trim, band, fine) in codes.items():
        ends = search.frequency(range_trim, 0, 63), search.frequency(range_trim, 15, 0)
        assert ends[0] >= 1.03 * target and ends[1] <= target / 1.03
        earlier = supply_bench.RANGE_ORDER[:supply_bench.RANGE_ORDER.index(range_trim)]
        for other in earlier:
            assert not (search.frequency(other, 0, 63) >= 1.03 * target and search.frequency(other, 15, 0) <= target / 1.03)
        middles = [abs(search.frequency(range_trim, b, 32) - target) for b in range(16)]
        assert band == int(np.argmin(middles))
        assert abs(search.frequency(range_trim, band, fine) - target) <= 0.5 * search.frequency(range_trim, band, 0) * 0.14 / 63
    assert codes[640e6][0] != codes[320e6][0]
    assert len(search.points) < 20


def test_supply_search_without_a_range_fails():
    with pytest.raises(SimulationError, match="no range setting reaches 640"):
        supply_bench.stored_codes(TableSearch(base_hz=100e6), [640e6, 320e6])


def test_supply_search_slow_point_reads_too_slow():
    search = TableSearch(slow={(1, 0, 63)})
    codes = supply_bench.stored_codes(search, [640e6])
    assert codes[640e6][0] != 1


@pytest.mark.parametrize("script", ["divider_bench.py", "supply_bench.py"])
def test_bench_outside_signoff_fails(script, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / script)], env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not run by signoff" in done.stderr
