"""Tracking-step study on the model bench's block data, with what-if changes to the DCO noise and the trim.

PYTHONPATH=. python3 model/tracking_study.py FOLDER [options] reruns the model bench's calibration,
bandwidth, jitter and relock on FOLDER/model_blocks.json. The options change only this study's copy of
the noise and of the logic mirror's constants; no bench passes them.
"""

import argparse
import json
import math
from pathlib import Path

import numpy as np

from model import logic_mirror, model_bench, noise, phase_model
from model.loop_model import F_REF, efm_divide


def what_if_spectrum(spectrum, shared_db=0.0, corner_hz=None, white_db=0.0):
    """The shared part scaled by shared_db and, with corner_hz, rolled off by two poles at that frequency;
    the white part scaled by white_db."""
    f = np.asarray(spectrum.frequencies, dtype=float)
    factor = 10 ** (shared_db / 10) * (1 / (1 + (f / corner_hz) ** 2) if corner_hz else np.ones_like(f))
    return noise.Spectrum(spectrum.white * 10 ** (white_db / 10), spectrum.frequencies,
                          tuple(float(v) for v in np.asarray(spectrum.shared) * factor))


def set_trim(dco_sigma_ps=None, bandwidth_per_beta_over_sigma_hz=None, loop_gain=None):
    """Rebuild the mirror's crossover-rule fractions, where the loop-gain trim starts, and its target, as the
    study's what-if."""
    if dco_sigma_ps is not None:
        logic_mirror.DCO_SIGMA_S = dco_sigma_ps * 1e-12
    if bandwidth_per_beta_over_sigma_hz is not None:
        logic_mirror.BANDWIDTH_PER_BETA_OVER_SIGMA_HZ = bandwidth_per_beta_over_sigma_hz
    if loop_gain is not None:
        logic_mirror.LOOP_GAIN = loop_gain
    for ratio in logic_mirror.RATIOS:
        beta = logic_mirror.tracking_beta_s(ratio)
        logic_mirror.TRACK_FRACTION[ratio] = round(beta / (logic_mirror.SLEW_PS * 1e-12) * (1 << 16))


def study(blocks, shared_db=0.0, corner_hz=None, seeds=model_bench.SEEDS, relock=True, white_db=0.0):
    table = {tuple(int(i) for i in key.split(",")): tuple(value) for key, value in blocks["table"].items()}
    dac = np.array(blocks["dac_hz"])
    shape = (dac - dac[0]) / (dac[-1] - dac[0])
    oscillator = phase_model.Oscillator(table, shape)
    shares = phase_model.dither_shares()
    _, spectrum = model_bench.dco_spectrum(blocks)
    dco = what_if_spectrum(spectrum, shared_db, corner_hz, white_db)
    loop_noise = model_bench.noise_for(dco, blocks["detector"])
    stored = model_bench.calibrate(oscillator, shares, loop_noise)
    loops = {ratio: model_bench.loop_figures(oscillator, shares, stored, loop_noise, ratio) for ratio in model_bench.RATIOS}
    bandwidths = {ratio: model_bench.injected_bandwidth(oscillator, stored[ratio], ratio, loop_noise)[0]
                  for ratio in model_bench.RATIOS}
    inferred = {ratio: loops[ratio][0]["bandwidth_hz"] for ratio in model_bench.RATIOS}
    sigmas = {ratio: loops[ratio][0]["sigma_s"] for ratio in model_bench.RATIOS}

    loop_16, gain_16, _ = loops[16]
    cubic = model_bench.block_measure.cubic_fit(dac)
    word_16 = stored[16]["word"]
    modulator = {"lsb": gain_16 / (16 * F_REF), "efm_period_s": efm_divide(16) / (16 * F_REF), "cubic": tuple(cubic),
                 "level": (word_16 / 256 - 31.5) / 32, "half_span": (dac[-1] - dac[0]) / 2 / (16 * F_REF)}
    _, _, rms = noise.jitter_by_source(loop_16, dco, modulator, loop_noise.detector_s)
    result = {"dco_noise_100khz_dbc": float(noise.single_sideband_dbc(dco, 16 * F_REF, [1e5])[0]),
              "dco_noise_1mhz_dbc": float(noise.single_sideband_dbc(dco, 16 * F_REF, [1e6])[0]),
              "tracking_steps": {ratio: stored[ratio]["trim_step"] / (1 << logic_mirror.STEP_FRACTION_BITS)
                                 for ratio in model_bench.RATIOS},
              "calibration_misses": sum(1 for entry in stored.values() if not entry["locked"]),
              "bandwidth_mhz": {ratio: value / 1e6 for ratio, value in bandwidths.items()},
              "bandwidth_sigma_mhz": {ratio: value / 1e6 for ratio, value in inferred.items()},
              "sigma_ps": {ratio: value * 1e12 for ratio, value in sigmas.items()},
              "rj_ps": {name: value * 1e12 for name, value in rms.items()}}
    if relock:
        cold = model_bench.relock_table(oscillator, shares, stored, loop_noise, seeds=seeds)
        warm = model_bench.relock_table(oscillator, shares, stored, loop_noise, scale=1 + blocks["temperature_shift"], seeds=seeds)
        for name, times in (("relock", cold), ("relock_warm", warm)):
            key, value = model_bench.worst(times)
            finite = np.array([t for t in times.values() if math.isfinite(t)])
            result[name] = {"worst_us": value * 1e6, "at": list(key), "misses": len(times) - finite.size,
                            "over_4us": int(np.sum(finite > 4e-6)), "changes": len(times)}
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--shared-db", type=float, default=0.0, help="what-if scale of the DCO's shared noise")
    parser.add_argument("--corner-hz", type=float, help="what-if two-pole roll-off of the shared noise")
    parser.add_argument("--white-db", type=float, default=0.0, help="what-if scale of the stages' own white noise")
    parser.add_argument("--dco-sigma-ps", type=float, help="what-if DCO share of sigma in the crossover rule")
    parser.add_argument("--bandwidth-per-beta", type=float, help="what-if bandwidth per beta/sigma in the rule, Hz")
    parser.add_argument("--loop-gain", type=int, help="what-if target of the loop-gain trim, in 1/1024 a cycle")
    parser.add_argument("--seeds", type=int, default=model_bench.SEEDS)
    parser.add_argument("--no-relock", action="store_true")
    arguments = parser.parse_args()
    set_trim(arguments.dco_sigma_ps, arguments.bandwidth_per_beta, arguments.loop_gain)
    blocks = json.loads((Path(arguments.folder) / "model_blocks.json").read_text())
    result = study(blocks, arguments.shared_db, arguments.corner_hz, arguments.seeds, not arguments.no_relock, arguments.white_db)
    print(json.dumps({"corner": blocks["corner"], **vars(arguments), **result}, indent=1))


if __name__ == "__main__":
    main()
