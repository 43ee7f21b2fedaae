# ------------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run folder
# ------------------------------------------------------------------------------
# Writes doc/response.png and doc/wakeup.png from the tt runs of the bw and
# wakeup testbenches, and doc/noise.png from the transistor and model noise
# runs of the model testbench at tt:
# python3 -m doc.plots build/signoff/rumba_gain build/records/fit_tt

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rumba.waveform import read_wrdata


def response(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(10):
        frequency, gain, _ = read_wrdata(run / "spec/bw/tt" / f"bw{code}.txt")
        axes.semilogx(frequency, gain[:, 0], linewidth=1)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", xlim=(1e5, 2e9), ylim=(-20, 22),
             title="Gain at codes 0 to 9, tt, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "response.png")


def wakeup(run, out):
    time, values, _ = read_wrdata(run / "spec/wakeup/tt/wake0.txt")
    keep = (time > 0.3e-6) & (time < 1.5e-6)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(time[keep] * 1e6, values[keep, 0], label="en", linewidth=1)
    axes.plot(time[keep] * 1e6, values[keep, 1], label="outp", linewidth=1)
    axes.plot(time[keep] * 1e6, values[keep, 2], label="outn", linewidth=1)
    axes.set(xlabel="time (us)", ylabel="voltage (V)", title="Wake-up from the power-down state, code 0, tt, extracted core")
    axes.legend(loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png")


def noise(fit, out):
    folder = fit / "spec/model/tt"
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for source, style in (("transistors", "-"), ("model", "--")):
        for code, gain in ((0, 0), (9, 18)):
            frequency, density, _ = read_wrdata(folder / source / f"noise{code}.txt")
            axes.loglog(frequency, density[:, 0] * 1e9, style, linewidth=1, label=f"{gain} dB, {source}")
    axes.set(xlabel="frequency (Hz)", ylabel="input noise (nV/rtHz)",
             title="Input-referred noise, tt, extracted core and model")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise.png")


if __name__ == "__main__":
    run = Path(sys.argv[1])
    out = Path(__file__).parent
    response(run, out)
    wakeup(run, out)
    if len(sys.argv) > 2:
        noise(Path(sys.argv[2]), out)
