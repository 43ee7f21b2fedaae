# ------------------------------------------------------------------------------
# records.py   Two-tone IM3 and burst records on the fitted model
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import model
from .crossing import POINTS
from .thd import harmonics
from .waveform import MeasureError, db, fixed_step, read_wrdata
from .wakeup import wake_time

ROOT = model.ROOT
RECORDS = ROOT / "build/records"
TONES_MHZ = list(range(2, 41, 2))
THD_MHZ = [1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 18, 20]
SPACING_HZ = 1e6
RECORD_S = 2e-6
WAKE_LIMIT_NS = 1000.0
WAKE_STRETCH_NS = 300.0
BURST_CODES = [0, 9, 3, 7, 1, 5]
ANCHOR_CORNER = "tt"
ANCHOR_MHZ = 20
ANCHOR = RECORDS / "im3_anchor.txt"


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (run the model bench first)")
    params = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unparsed line {line!r}") from None
        if not equals or not name.strip():
            raise MeasureError(f"{path}: unparsed line {line!r}")
    missing = [name for name in ["arm0"] + model.LOOP_NAMES if name not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")

    # A file from an earlier loop form would pass names the model no longer has.
    stale = sorted(set(params) & {"f0", "fz", "kz", "fl", "kl", "kq", "tff", "kff"})
    if stale:
        raise MeasureError(f"{path}: parameters of an earlier loop form ({', '.join(stale)})")
    return params


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi = ROOT / "build/model/rumba_gain.osdi"
    if not osdi.is_file():
        raise MeasureError(f"{osdi}: no compiled model (make model)")
    lines = ["set num_threads=1", f"osdi '{osdi}'"] + [f"osdi '{path}'" for path in sorted(kit.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Measurements
# ==============================================================================


def intermodulation(time, value, tone_hz, spacing_hz=SPACING_HZ, record_s=RECORD_S):
    """Level of each tone and the larger third-order product, in dBc of the tone."""
    step = fixed_step(time)
    samples = int(round(record_s / step))
    if samples > len(value):
        raise MeasureError(f"record holds {len(value)} samples, {samples} needed")
    resolution = 1 / (samples * step)
    bins = [(tone_hz - spacing_hz) / resolution, tone_hz / resolution, (tone_hz + spacing_hz) / resolution,
            (tone_hz + 2 * spacing_hz) / resolution]
    if any(abs(value_bin - round(value_bin)) > 1e-6 for value_bin in bins):
        raise MeasureError("tones and products must fall on bins of the record")
    spectrum = np.abs(np.fft.rfft(np.asarray(value[-samples:], dtype=float))) * 2 / samples
    lower, first, second, upper = (spectrum[int(round(value_bin))] for value_bin in bins)
    if min(first, second) <= 0 or min(first, second) < 100 * max(lower, upper):
        raise MeasureError("no clear pair of tones")
    return {"tone_v": float(min(first, second)), "im3_dbc": db(max(lower, upper) / min(first, second))}


def bursts(time, enable, outp, outn, codes, f0=5e6):
    """Wake-up figures of every burst, each judged up to the next falling edge."""
    swing = float(np.max(enable) - np.min(enable))
    if swing <= 0:
        raise MeasureError("enable never moves")
    high = enable > np.min(enable) + swing / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falling = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    found = []
    for start in rising:
        later = falling[falling > start]
        if len(later) == 0:
            raise MeasureError("a burst has no falling edge in the record")
        window = slice(max(0, start - 20), later[0])
        figures = wake_time(time[window], enable[window], outp[window], outn[window], f0)
        figures["code"] = int(round(float(np.median(codes[start:later[0]]))))
        figures["start_us"] = float(time[start]) * 1e6
        found.append(figures)
    if not found:
        raise MeasureError("no burst in the record")
    return found


# ==============================================================================
# Records
# ==============================================================================


def corner_setup(corner):
    if corner not in POINTS:
        raise MeasureError(f"unknown corner {corner}")
    _, vdd, temp, _ = POINTS[corner]
    params = read_params(RECORDS / f"params_{corner}.txt")
    run = (RECORDS / f"params_{corner}.run").read_text().strip() if (RECORDS / f"params_{corner}.run").is_file() else None
    if not run:
        raise MeasureError(f"no record of the parameter run for {corner}")
    return model.model_dut(params, vdd, temp), run


def header(kind, corners, runs):
    lines = [f"# {kind} record, written by rumba/records.py (make {kind}); source: model",
             f"# corners: {', '.join(corners)}"]
    lines += [f"# parameters at {corner}: {run}" for corner, run in zip(corners, runs)]
    return "\n".join(lines) + "\n"


def anchor(corners, out):
    """Two-tone IM3 of the extracted core beside the model's, tt and 0 dB, written to build/records."""
    dut, run = corner_setup(ANCHOR_CORNER)
    fit = RECORDS / f"fit_{ANCHOR_CORNER}" / "spec" / "model" / ANCHOR_CORNER
    circuit = model.transistor_dut(fit / "header.spice", fit / "cells.spice")
    found = {}
    for name, device in (("transistor", circuit), ("model", dut)):
        folder = RECORDS / "anchor" / name
        model.simulate(model.deck(device, "im3_anchor.sp"), folder, spiceinit())
        time, values, _ = read_wrdata(folder / "anchor.txt")
        if values.shape[1] != 2:
            raise MeasureError(f"{folder / 'anchor.txt'}: expected outp and outn")
        found[name] = intermodulation(time, values[:, 0] - values[:, 1], ANCHOR_MHZ * 1e6)["im3_dbc"]
    difference = found["model"] - found["transistor"]
    text = (f"transistor_im3_dbc = {found['transistor']:.2f}\n"
            f"model_im3_dbc = {found['model']:.2f}\n"
            f"difference_db = {difference:.2f}\n"
            f"run = {run}\n")
    ANCHOR.write_text(text)
    return [(ANCHOR_CORNER, 0, ANCHOR_MHZ, found["transistor"], found["model"], difference)]


def read_anchor(path=ANCHOR):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (make im3-anchor)")
    text = path.read_text()
    found = {name: model.read_figure(text, name) for name in ("transistor_im3_dbc", "model_im3_dbc", "difference_db")}
    return found


def anchor_line(found):
    return (f"# anchor at {ANCHOR_CORNER}, 0 dB, tones {ANCHOR_MHZ} and {ANCHOR_MHZ + 1} MHz: "
            f"model {found['model_im3_dbc']:.2f} dBc, extracted core {found['transistor_im3_dbc']:.2f} dBc, "
            f"model minus extracted core {found['difference_db']:+.2f} dB\n")


def im3(corners, out):
    beside = anchor_line(read_anchor())
    rows, runs = [], []
    for corner in corners:
        dut, run = corner_setup(corner)
        runs.append(run)
        folder = RECORDS / "im3" / corner
        model.simulate(model.deck(dut, "model_im3.sp"), folder, spiceinit())
        for code in (0, 9):
            for mhz in TONES_MHZ:
                time, values, _ = read_wrdata(folder / f"im3_{code}_{mhz}.txt")
                found = intermodulation(time, values[:, 0] - values[:, 1], mhz * 1e6)
                oip3 = db(found["tone_v"]) - found["im3_dbc"] / 2
                rows.append((corner, code * 2, mhz, mhz + 1, found["tone_v"], found["im3_dbc"], oip3))
    text = header("im3", corners, runs) + beside
    print(beside.lstrip("# ").rstrip())
    text += "corner,gain_db,tone1_mhz,tone2_mhz,tone_peak_v,im3_dbc,oip3_dbv\n"
    text += "".join(f"{c},{g},{f1},{f2},{v:.4f},{i:.2f},{o:.2f}\n" for c, g, f1, f2, v, i, o in rows)
    (out / "im3.csv").write_text(text)
    plot_sweep(rows, corners, out / "im3.png", 5, "lower tone (MHz), second tone 1 MHz above", "IM3 (dBc)",
               "Two-tone IM3, 2 Vpp differential output (model)")
    return rows


def thd(corners, out):
    rows, runs = [], []
    for corner in corners:
        dut, run = corner_setup(corner)
        runs.append(run)
        folder = RECORDS / "thd" / corner
        model.simulate(model.deck(dut, "model_thd_sweep.sp"), folder, spiceinit())
        for code in (0, 9):
            for mhz in THD_MHZ:
                time, values, _ = read_wrdata(folder / f"thd_{code}_{mhz}.txt")
                found = harmonics(time, values[:, 0] - values[:, 1], mhz * 1e6, int(round(mhz * RECORD_S * 1e6)))
                rows.append((corner, code * 2, mhz, found["fund"], found["thd_dbc"], found["hd3_dbc"]))
    text = header("thd", corners, runs)
    text += "corner,gain_db,tone_mhz,fundamental_v,thd_dbc,hd3_dbc\n"
    text += "".join(f"{c},{g},{f},{v:.4f},{t:.2f},{h:.2f}\n" for c, g, f, v, t, h in rows)
    (out / "thd.csv").write_text(text)
    plot_sweep(rows, corners, out / "thd.png", 4, "tone (MHz)", "THD (dBc)",
               "THD at 2 Vpp differential output (model)")
    return rows


def burst(corners, out):
    rows, runs, traces = [], [], {}
    for corner in corners:
        dut, run = corner_setup(corner)
        runs.append(run)
        folder = RECORDS / "burst" / corner
        model.simulate(model.deck(dut, "model_burst.sp", static_code=False), folder, spiceinit())
        time, values, _ = read_wrdata(folder / "burst.txt")
        if values.shape[1] != 5:
            raise MeasureError("burst.txt: expected en, outp, outn, code, idd")
        enable, outp, outn, codes, idd = values.T
        found = bursts(time, enable, outp, outn, codes)
        vdd = POINTS[corner][1]
        power_mw = float(np.mean(idd)) * vdd * 1e3
        for index, figures in enumerate(found, 1):
            if figures["code"] != BURST_CODES[index - 1]:
                raise MeasureError(f"burst {index} ran at code {figures['code']}, not {BURST_CODES[index - 1]}")
            verdict = "met" if figures["t_wake_ns"] <= WAKE_LIMIT_NS else "FAILED"
            rows.append((corner, index, figures["start_us"], figures["code"] * 2, figures["t_wake_ns"],
                         figures["t_signal_ns"], figures["t_cm_ns"], figures["amplitude"], verdict, power_mw))
        traces[corner] = (time, enable, outp - outn, (outp + outn) / 2, codes)
    text = header("burst", corners, runs)
    text += "# en high 1.6 us of every 3.2 us; wake-up to 1 % amplitude and 10 mV output common mode, limit 1 us\n"
    text += "corner,burst,start_us,gain_db,t_wake_ns,t_signal_ns,t_cm_ns,amplitude_v,wake_limit,mean_power_mw\n"
    text += "".join(f"{c},{b},{s:.3f},{g},{w:.1f},{ts:.1f},{tc:.1f},{a:.4f},{v},{p:.2f}\n"
                    for c, b, s, g, w, ts, tc, a, v, p in rows)
    (out / "burst.csv").write_text(text)
    plot_burst(traces, rows, out / "burst.png")
    return rows


# ==============================================================================
# Plots
# ==============================================================================


def plot_sweep(rows, corners, path, column, xlabel, ylabel, title):
    """One curve a corner and gain (rows hold corner, gain, frequency first) of one column."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in corners:
        for gain, style in ((0, "-o"), (18, "--s")):
            chosen = [row for row in rows if row[0] == corner and row[1] == gain]
            axes.plot([row[2] for row in chosen], [row[column] for row in chosen], style, markersize=3,
                      label=f"{gain} dB, {corner}")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_burst(traces, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = next(iter(traces))
    time, enable, differential, common, codes = traces[corner]
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    axes[0].plot(time * 1e6, differential, linewidth=0.5, label="outp - outn")
    axes[0].plot(time * 1e6, enable / np.max(enable), linewidth=0.8, label="en (scaled)")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="lower right")
    axes[0].set_title(f"Duty-cycled bursts with gain steps, {corner} (model)", fontsize=10)
    axes[1].plot(time * 1e6, common, linewidth=0.8, label="output common mode")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    for row in (row for row in rows if row[0] == corner):
        axes[1].annotate(f"{row[3]} dB\n{row[4]:.0f} ns", (row[2], float(np.max(common))), fontsize=6,
                         va="top")
    axes[1].legend(fontsize=7, loc="lower right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rumba.records")
    parser.add_argument("kind", choices=["im3", "thd", "burst", "anchor"])
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        rows = {"im3": im3, "thd": thd, "burst": burst, "anchor": anchor}[args.kind](corners, Path(args.out))
    except MeasureError as error:
        print(f"{args.kind} record failed: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(", ".join(str(item) if not isinstance(item, float) else f"{item:.4g}" for item in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
