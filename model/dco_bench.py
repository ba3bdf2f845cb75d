"""Command bench `dco`: the tuning table of benches/dco.sp, then the drift of the codes that the logic's
search stores for every ratio, read at -40 and 125 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import dco_post, logic_search, post  # noqa: E402
from model.spice_run import SimulationError, circuit, control, corner_text, ngspice, ngspice_together  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dco.sp"
TEMPERATURES = (-40, 125)

# the ring at a stored code may run up to about 1.6 times faster or slower at the other end of the
# range, so the step limit and the read window allow for both
STEPS = 30
SPEED_SPAN = 1.6
PROBE_S = 10e-9
SETTLE_S = 60e-9


def table_frequency(table):
    """frequency(range, band, fine) from the table's fine ends, linear between them."""
    def frequency(range_trim, band, fine):
        low, high = table[(range_trim, band)]
        return low + (high - low) * fine / 63
    return frequency


def stored_codes(table):
    """{ratio: (range, band, fine)} of the logic's search on the table, fine codes interpolated linearly."""
    frequency = table_frequency(table)
    codes = {}
    for ratio in logic_search.RATIOS:
        range_trim, band = logic_search.search(frequency, ratio)
        codes[ratio] = (range_trim, band, logic_search.fine_for(frequency, range_trim, band, ratio * logic_search.F_REF))
    return codes


def bits(name, code, count):
    return [(f"v{name}{k}", code >> k & 1) for k in range(count)]


def code_levels(range_trim, band, fine):
    return dict(bits("range", range_trim, 2) + bits("band", band, 4) + bits("fine", fine, 6))


def read_block(ratio, code, temperature, table_name):
    """Control lines that read one code from rise `skip` after the anchor, again over the next cycles while
    the first and last period differ by more than spread_target, and append it to the table."""
    range_trim, band, fine = code
    return f"""set point_skip = $skip
set anchor = $change
set settled = 0
let stop_at = $change + ($skip + $read + $margin)*$estimate
foreach attempt 1 2 3 4 5 6
  if $settled = 0
    delete all
    stop when time > $&stop_at
    resume
    let now = time[length(time) - 1]
    let rise_first = 0
    let rise_second = 0
    let rise_last = 0
    let rise_before = 0
    meas tran rise_first when v(osc)=$level rise=$point_skip from=$anchor
    let after_first = rise_first + 10p
    meas tran rise_second when v(osc)=$level rise=1 from=$&after_first
    meas tran rise_last when v(osc)=$level rise=last from=$anchor to=$&now
    let until = rise_last - 10p
    meas tran rise_before when v(osc)=$level rise=last from=$anchor to=$&until
    let cycles = floor((rise_last - rise_first)/(rise_second - rise_first) + 0.5)
    * the stop condition can fire a rounding error before stop_at, so only a run that ended
    * more than a picosecond early counts as stopped
    if now < stop_at - 1p
      let cycles = 0
    end
    let freq = 0
    let spread = 100
    set settled = 1
    if cycles >= 2
      let freq = cycles/(rise_last - rise_first)
      let spread = 100*((rise_last - rise_before) - (rise_second - rise_first))*freq
      if abs(spread) > $spread_target
        set settled = 0
        set anchor = "$&now"
        set point_skip = 1
        let stop_at = now + ($read + 1 + $margin)/freq
      end
    end
  end
end
echo "{ratio} {range_trim} {band} {fine} {temperature} $&freq $&spread" >> {table_name}
echo "dco_drift {ratio} {range_trim} {band} {fine} {temperature} $&freq $&spread $&cycles"
"""


def drift_control(codes, estimates, temperature, table_name):
    """One run for each range in use, from the operating point at its first code, then each further code
    of that range stepped in the running ring."""
    lines = [".control", "set num_threads=1", "set skip = 3", "set read = 2", "set margin = 0.8",
             "set spread_target = 0.08", "save v(osc) v(vreg) v(vdd) i(vdco_probe)",
             f"echo \"{' '.join(dco_post.DRIFT_HEADER)}\" > {table_name}"]
    for range_trim in sorted({code[0] for code in codes.values()}):
        ratios = sorted((ratio for ratio, code in codes.items() if code[0] == range_trim), key=lambda r: codes[r][1:])
        fastest = max(estimates[ratio] for ratio in ratios)
        first = codes[ratios[0]]
        lines += [f"alterparam rcode={first[0]}", f"alterparam bcode={first[1]}", f"alterparam fcode={first[2]}",
                  "reset", f"option temp={temperature}", f"set tmax = {1 / (STEPS * SPEED_SPAN * fastest):.4g}",
                  "alter istart pwl = [ 0 0 1n 0 ]", "delete all", f"stop when time > {PROBE_S:.3g}",
                  "tran $tmax 10u 0 $tmax", "let start_current = i(vdco_probe)[0]",
                  f"meas tran running_current avg i(vdco_probe) from=4n to={PROBE_S:.3g}",
                  "let extra = running_current - start_current", "alter istart pwl = [ 0 $&extra 1n 0 ]",
                  "destroy all", "delete all", f"stop when time > {SETTLE_S:.3g}", "tran $tmax 10u 0 $tmax",
                  "let supply = v(vdd)[0]", "set supply = \"$&supply\"", "let level = v(vreg)[0]/2",
                  "set level = \"$&level\"", "let change = time[length(time) - 1]", "set change = \"$&change\""]
        previous = first
        for ratio in ratios:
            code = codes[ratio]
            if code != previous:
                lines += ["let start = time[length(time) - 1] + 0.1n", "let finish = start + 100p"]
                old, new = code_levels(*previous), code_levels(*code)
                for source in new:
                    if old[source] != new[source]:
                        lines.append(f"let old = $supply*{old[source]}")
                        lines.append(f"let new = $supply*{new[source]}")
                        lines.append(f"alter {source} pwl = [ 0 $&old $&start $&old $&finish $&new 1 $&new ]")
                lines.append("set change = \"$&start\"")
                previous = code
            lines.append(f"set estimate = {SPEED_SPAN / estimates[ratio]:.6g}")
            lines.append(read_block(ratio, code, temperature, table_name))
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    body = circuit(DECK)

    # tuning table
    deck = folder / "dco_tuning.sp"
    deck.write_text(corner_text("dco tuning table", body + control(DECK)) + ".end\n")
    (folder / dco_post.TABLE).unlink(missing_ok=True)
    ngspice(deck, deck.with_suffix(".log"))
    table = dco_post.read_table(folder / dco_post.TABLE)

    # the logic's codes, read at both ends of the temperature range
    codes = stored_codes(table)
    estimates = {ratio: table_frequency(table)(*code) for ratio, code in codes.items()}
    for ratio, code in codes.items():
        print(f"N = {ratio}: range {code[0]}, band {code[1]}, fine {code[2]}, {estimates[ratio] / 1e6:.1f} MHz in the table",
              file=sys.stderr)
    decks = []
    for temperature in TEMPERATURES:
        name = f"dco_drift{'_cold' if temperature < 0 else '_hot'}"
        deck = folder / f"{name}.sp"
        (folder / f"{name}.txt").unlink(missing_ok=True)
        deck.write_text(corner_text(f"dco drift at {temperature} C", body + drift_control(codes, estimates, temperature, f"{name}.txt"))
                        + ".end\n")
        decks.append(deck)
    ngspice_together(decks)
    rows = [dco_post.DRIFT_HEADER_LINE]
    for deck in decks:
        table_path = deck.with_suffix(".txt")
        if not table_path.is_file():
            raise SimulationError(f"{deck.name} wrote no {table_path.name}")
        rows += table_path.read_text().splitlines()[1:]
    (folder / dco_post.DRIFT_TABLE).write_text("\n".join(rows) + "\n")
    return post.run("dco_post", dco_post.all_figures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        sys.exit(f"dco bench failed: {error}")
