# ------------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run folder
# ------------------------------------------------------------------------------
# Writes doc/response.png and doc/wakeup.png from the tt runs of the bw and
# wakeup testbenches: python3 -m doc.plots build/signoff/rumba_gain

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
    time, values, _ = read_wrdata(run / "spec/wakeup/tt/wake.txt")
    keep = (time > 10.0e-6) & (time < 11.2e-6)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(time[keep] * 1e6, values[keep, 0], label="en", linewidth=1)
    axes.plot(time[keep] * 1e6, values[keep, 1], label="outp", linewidth=1)
    axes.plot(time[keep] * 1e6, values[keep, 2], label="outn", linewidth=1)
    axes.set(xlabel="time (us)", ylabel="voltage (V)", title="Wake-up from power-down, tt, extracted core")
    axes.legend(loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png")


if __name__ == "__main__":
    run = Path(sys.argv[1])
    out = Path(__file__).parent
    response(run, out)
    wakeup(run, out)
