"""Output, start-up, reference currents, power and rail rejection from the regulator bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata, settle_time_s, tone_amplitude, window_mean  # noqa: E402
from model import post  # noqa: E402

TABLE = "regulator.txt"
COLUMNS = ["time", "v(vdd)", "v(bias_en)", "v(vreg)", "v(iref_reg_in)",
           "i(viref_reg)", "i(viref_dco)", "i(vdd)", "i(vload)"]

# settled window before the ripple starts at 4 us, ripple window of eight periods
SETTLED_S = (3.5e-6, 4.0e-6)
RIPPLE_S = (4.2e-6, 5.0e-6)
RIPPLE_HZ = 10e6
SETTLE_BAND = 0.01

# below 1 nV the output tone is the table's rounding, not ripple
RIPPLE_FLOOR_V = 1e-9


def figures(wave):
    t = wave["time"]
    vsup = wave["v(vdd)"][0]

    def settled(name):
        return window_mean(t, wave[name], *SETTLED_S)

    vreg = settled("v(vreg)")
    ivdd = settled("i(vdd)")
    iload = settled("i(vload)")

    enable = crossings(t, wave["v(bias_en)"], vsup / 2, "rise")[0]

    # start-up ends when vreg and both bias currents have settled
    settle = max(settle_time_s(t, wave[name], settled(name), SETTLE_BAND * abs(settled(name)), stop=SETTLED_S[1])
                 for name in ("v(vreg)", "i(viref_reg)", "i(viref_dco)"))

    rail = tone_amplitude(t, wave["v(vdd)"], RIPPLE_HZ, *RIPPLE_S)
    output = tone_amplitude(t, wave["v(vreg)"], RIPPLE_HZ, *RIPPLE_S)
    if output < RIPPLE_FLOOR_V:
        raise ValueError(f"vreg carries {output:.3g} V of the rail ripple, too little for a rejection figure")

    return {
        "vreg_v": vreg,
        "vref_v": settled("v(iref_reg_in)"),
        "startup_us": (settle - enable) * 1e6,
        "iref_reg_ua": settled("i(viref_reg)") * 1e6,
        "iref_dco_ua": settled("i(viref_dco)") * 1e6,
        "power_mw": (-ivdd - iload) * vsup * 1e3,
        "psrr_db": 20 * np.log10(rail / output),
        "iload_ma": iload * 1e3,
    }


def main():
    return post.run("regulator_post", lambda folder: figures(read_wrdata(folder / TABLE, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
