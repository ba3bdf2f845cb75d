"""Plots of the model bench, written to doc/ from the model_data.json of each corner's run.

python3 doc/plots.py RUN_FOLDER [RUN_FOLDER ...], where each folder is a `model` bench run folder
(for example build/signoff/model-tt/spec/model/tt).
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent
sys.path.insert(0, str(DOC.parent))

from model.noise import Spectrum, single_sideband_dbc  # noqa: E402


CARRIER_HZ = 640e6
SIZE = (6.4, 4.0)


def load(folder):
    path = Path(folder) / "model_data.json"
    if not path.is_file():
        raise SystemExit(f"no model_data.json in {folder}")
    return json.loads(path.read_text())


def footer(figure, text):
    figure.text(0.01, 0.01, f"doc/plots.py, {text}", fontsize=6, color="0.4")


def tuning(runs):
    figure, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.6), sharey=True, squeeze=False)
    for axis, data in zip(axes[0], runs):
        dac = np.array(data["dac_hz"])
        shape = (dac - dac[0]) / (dac[-1] - dac[0])
        codes = np.arange(64)
        for key, (low, high) in data["table"].items():
            range_trim = int(key.split(",")[0])
            axis.plot(codes, (low + (high - low) * shape) / 1e6, color=f"C{range_trim}", linewidth=0.6)
        axis.axhline(320, color="0.5", linewidth=0.5, linestyle=":")
        axis.axhline(640, color="0.5", linewidth=0.5, linestyle=":")
        axis.set_title(f"{data['corner']}", fontsize=9)
        axis.set_xlabel("fine code")
    axes[0][0].set_ylabel("frequency (MHz)")
    for range_trim in range(4):
        axes[0][-1].plot([], [], color=f"C{range_trim}", label=f"range {range_trim}")
    axes[0][-1].legend(fontsize=6, loc="upper right")
    figure.suptitle("DCO tuning, every band of the ranges that calibration takes, bands 0 and 15 of the others (schematic, model bench)", fontsize=9)
    footer(figure, "tuning table and DAC curve of the model bench at " + ", ".join(data["corner"] for data in runs))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / "model_tuning.png", dpi=110)


def phase_noise(data):
    f = np.array(data["noise_frequencies"])
    figure, axis = plt.subplots(figsize=SIZE)
    total = np.zeros_like(f)
    for name, density in data["densities"].items():
        density = np.array(density)
        total += density
        with np.errstate(divide="ignore"):
            axis.semilogx(f, 10 * np.log10((2 * np.pi * CARRIER_HZ) ** 2 * density / 2), label=name.replace("_", " "),
                          linewidth=0.9)
    axis.semilogx(f, 10 * np.log10((2 * np.pi * CARRIER_HZ) ** 2 * total / 2), color="k", label="total", linewidth=1.2)
    # the free-running DCO by path, before the loop's high pass
    labels = {"own": "DCO, each stage's own devices", "shared": "DCO, shared bias lines", "vreg": "DCO, vreg"}
    for index, (path, label) in enumerate(labels.items()):
        spectrum = Spectrum(**data["dco_paths"][path])
        with np.errstate(divide="ignore"):
            axis.semilogx(f, single_sideband_dbc(spectrum, CARRIER_HZ, f), linestyle="--", linewidth=0.9,
                          color=f"C{6 + index}", label=f"{label}, free running")
    axis.set_ylim(-170, -40)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    figures = data["figures"]
    axis.set_title(f"L(f) at 640 MHz, {data['corner']}, estimate: loop by source, DCO by path (dashed), "
                   f"{figures['rj_ps']:.0f} ps rms", fontsize=8)
    footer(figure, f"model bench at {data['corner']}, estimate from simulated sensitivities and device noise")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / "model_phase_noise.png", dpi=110)


def lock_transient(data):
    lock = data["lock_16"]
    errors = np.array(lock["errors"]) * 1e12
    words = np.array(lock["words"]) / 256
    cycles = np.arange(len(errors))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(cycles / 40, errors, linewidth=0.6)
    top.set_ylabel("detector error (ps)")
    top.set_ylim(-400, 1100)
    bottom.plot(np.arange(len(words)) / 40, words, linewidth=0.6, color="C1")
    locks = np.array(lock["locks"])
    if locks.any():
        first = np.argmax(locks) / 40
        for axis in (top, bottom):
            axis.axvline(first, color="0.5", linestyle=":", linewidth=0.8)
    bottom.set_ylabel("word (fine codes)")
    bottom.set_xlabel("time from release (us)")
    top.set_title(f"lock at N = 16 from the stored word, div 1 ns late, model alone, {data['corner']}", fontsize=9)
    footer(figure, f"model bench at {data['corner']}; the settling run of the loop bench is not plotted")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / "model_lock.png", dpi=110)


def main(folders):
    runs = [load(folder) for folder in folders]
    if not runs:
        raise SystemExit("usage: python3 doc/plots.py RUN_FOLDER [RUN_FOLDER ...]")
    tuning(runs)
    typical = next((data for data in runs if data["corner"] == "tt"), runs[0])
    phase_noise(typical)
    lock_transient(typical)


if __name__ == "__main__":
    main(sys.argv[1:])
