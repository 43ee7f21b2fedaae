# ------------------------------------------------------------------------------
# bandwidth.py   -3 dB bandwidth over gain codes
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from .waveform import MeasureError, read_wrdata


def corner_frequency(frequency, gain_db, reference_hz, drop_db=3.0):
    """First frequency above reference_hz where the gain falls drop_db below its value there.

    Interpolated linearly in dB against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise MeasureError(f"reference {reference_hz:g} Hz is outside the sweep")
    log_f = np.log10(frequency)
    reference = float(np.interp(math.log10(reference_hz), log_f, gain_db))
    target = reference - drop_db
    start = int(np.searchsorted(frequency, reference_hz))
    below = np.nonzero(gain_db[start:] < target)[0]
    if len(below) == 0:
        raise MeasureError("gain never falls 3 dB within the sweep")
    index = start + below[0]
    if index == 0:
        raise MeasureError("gain is below its reference at the sweep start")
    x0, x1, y0, y1 = log_f[index - 1], log_f[index], gain_db[index - 1], gain_db[index]
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def passband(frequency, gain_db, reference_hz, edge_hz):
    """Deepest droop below the reference gain up to edge_hz, and highest peak anywhere above reference_hz, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not frequency[0] <= reference_hz < edge_hz < frequency[-1]:
        raise MeasureError(f"reference {reference_hz:g} Hz and edge {edge_hz:g} Hz must lie inside the sweep, in order")
    reference = float(np.interp(math.log10(reference_hz), np.log10(frequency), gain_db))
    inside = (frequency >= reference_hz) & (frequency <= edge_hz)
    above = frequency >= reference_hz
    return {"droop_db": reference - float(np.min(gain_db[inside])),
            "peak_db": float(np.max(gain_db[above])) - reference}


def over_codes(bandwidths):
    """Lowest bandwidth, the code that has it, and the max/min spread."""
    if not bandwidths:
        raise MeasureError("no code measured")
    values = [float(value) for value in bandwidths]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasureError("a bandwidth is not a positive number")
    lowest = min(range(len(values)), key=values.__getitem__)
    return {"bw_min": values[lowest], "code_min": lowest, "bw_spread": max(values) / values[lowest]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rumba.bandwidth")
    parser.add_argument("files", nargs="+", help="wrdata of frequency and gain in dB, codes in order")
    parser.add_argument("--reference", type=float, default=1e6)
    parser.add_argument("--edge", type=float, default=40e6, help="end of the passband for the droop")
    parser.add_argument("--light", nargs="*", default=[],
                        help="wrdata at the lighter load, codes in order, for the droop and peak alone")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    try:
        found, shapes = [], []
        for light, paths in enumerate([args.files, args.light]):
            code = 0
            for path in paths:
                frequency, gains, _ = read_wrdata(path)
                for column in range(gains.shape[1]):
                    if not light:
                        found.append(corner_frequency(frequency, gains[:, column], args.reference))
                    shape = passband(frequency, gains[:, column], args.reference, args.edge)
                    shapes.append(dict(shape, code=code, light=light))
                    code += 1
        worst = over_codes(found)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for code, value in enumerate(found):
        print(f"{args.prefix}bw{code}_mhz = {value / 1e6:.6g}")
    print(f"{args.prefix}bw_min_mhz = {worst['bw_min'] / 1e6:.6g}")
    print(f"{args.prefix}bw_min_code = {worst['code_min']}")
    print(f"{args.prefix}bw_spread = {worst['bw_spread']:.6g}")
    for key in ("droop_db", "peak_db"):
        shape = max(shapes, key=lambda item: item[key])
        print(f"{args.prefix}{key[:-3]}_max_db = {shape[key]:.6g}")
        print(f"{args.prefix}{key[:-3]}_max_code = {shape['code']}")
        print(f"{args.prefix}{key[:-3]}_max_light = {shape['light']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
