"""Noise at vreg by frequency and device, and the output impedance, from the regulator noise bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import read_header, read_wrdata  # noqa: E402
from model import post  # noqa: E402

NOISE_TABLE = "regulator_noise.txt"
IMPEDANCE_TABLE = "regulator_impedance.txt"
OPERATING_TABLE = "regulator_noise_op.txt"
CONTRIBUTORS = "regulator_noise_contributors.txt"

TOTAL = "onoise_spectrum"
NOISE_HZ = {"noise_10k_nv": 1e4, "noise_100k_nv": 1e5, "noise_1m_nv": 1e6, "noise_10m_nv": 1e7}
IMPEDANCE_BAND_HZ = (50e3, 10e6)
LISTED = 8

# the device totals must add up to the total, else the table was cut or misread
CLOSURE = 0.02


def device_totals(names):
    """Columns that hold a device's whole noise, not one of its generators (those extend the device's name)."""
    devices = [name for name in names if name != TOTAL and name.startswith("onoise")]
    return [name for name in devices
            if not any(other != name and name.startswith((other + ".", other + "_")) for other in devices)]


def device_label(name):
    parts = name.removeprefix("onoise").lstrip("._").split(".")
    if len(parts) > 1 and parts[0] in ("m", "q", "d", "r"):
        parts = parts[1:]
    return ".".join(part for part in parts if not part.startswith(("msky130", "qsky130", "rbody")))


def frequency_axis(path, frequency):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: the frequencies are not positive and rising")
    return frequency


def point(frequency, values, hz, what):
    index = int(np.argmin(np.abs(np.log(frequency / hz))))
    if abs(frequency[index] / hz - 1) > 1e-3:
        raise ValueError(f"no {what} point at {hz:g} Hz")
    return values[index]


def noise_figures(path):
    header = read_header(path)
    frequency_name = header[0]
    if TOTAL not in header:
        raise ValueError(f"{path}: no column {TOTAL!r}")
    devices = device_totals(header)
    if not devices:
        raise ValueError(f"{path}: no device contributions")
    wave = read_wrdata(path, [frequency_name, TOTAL] + devices)
    frequency = frequency_axis(path, wave[frequency_name])
    total = wave[TOTAL]
    if np.any(total <= 0):
        raise ValueError(f"{path}: the total noise is not positive")

    figures = {}
    listing = []
    for key, hz in NOISE_HZ.items():
        density = point(frequency, total, hz, "noise")
        shares = {device: point(frequency, wave[device], hz, "noise") for device in devices}
        closure = np.sqrt(sum(value ** 2 for value in shares.values())) / density
        if abs(closure - 1) > CLOSURE:
            raise ValueError(f"the device contributions at {hz:g} Hz add up to {closure:.3f} of the total")
        figures[key] = density * 1e9
        ranked = sorted(shares.items(), key=lambda item: -item[1])[:LISTED]
        listing.append(f"{hz:g} Hz, total {density * 1e9:.2f} nV/rtHz: "
                       + ", ".join(f"{device_label(device)} {value * 1e9:.2f}" for device, value in ranked))
    return figures, listing


def impedance_figures(path):
    header = read_header(path)
    wave = read_wrdata(path, [header[0], "zout"])
    frequency = frequency_axis(path, wave[header[0]])
    impedance = wave["zout"]
    low, high = IMPEDANCE_BAND_HZ
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError(f"{path} does not span {low:g} to {high:g} Hz")

    # the band's ends by log interpolation, then every point inside
    inside = (frequency > low) & (frequency < high)
    band_hz = np.concatenate(([low], frequency[inside], [high]))
    band_ohm = np.concatenate(([np.interp(np.log(low), np.log(frequency), impedance)], impedance[inside],
                               [np.interp(np.log(high), np.log(frequency), impedance)]))
    peak = int(np.argmax(band_ohm))
    return {
        "zout_max_ohm": band_ohm[peak],
        "zout_peak_mhz": band_hz[peak] / 1e6,
        "zout_1m_ohm": np.interp(np.log(1e6), np.log(frequency), impedance),
    }


def operating_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != ["vreg_v", "iload_ma"] or len(lines[1]) != 2:
        raise ValueError(f"{path} is not one header and one row of vreg_v and iload_ma")
    try:
        vreg, load = (float(field) for field in lines[1])
    except ValueError:
        raise ValueError(f"{path}: cannot parse {' '.join(lines[1])!r}") from None
    return {"vreg_v": vreg, "iload_ma": load}


def figures(folder):
    folder = Path(folder)
    noise, listing = noise_figures(folder / NOISE_TABLE)
    values = {**noise, **impedance_figures(folder / IMPEDANCE_TABLE), **operating_figures(folder / OPERATING_TABLE)}
    (folder / CONTRIBUTORS).write_text("\n".join(listing) + "\n")
    return values


def main():
    return post.run("regulator_noise_post", figures)


if __name__ == "__main__":
    sys.exit(main())
