# ------------------------------------------------------------------------------
# noise_table.py   Largest input-referred noise contributors, 18 dB code
# ------------------------------------------------------------------------------
# Runs the noise testbench's stimulus with one summary point per generator,
# so ngspice writes each device's output noise density beside the total.
# Each density is referred to the input by the same gain as the total and
# averaged over 1 to 12 MHz as the noise row averages it (rms over the
# points), so the squares of the device figures add up to the row's figure.

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import crossing
from .headroom import subcircuits, TOP
from .waveform import MeasureError

CONTROL = """
.control
{sweep} 1
setplot noise1
set filetype=ascii
write sources.raw
.endc
.end
"""


def stimulus():
    """The noise testbench up to its control block, and its own sweep with
    one summary point per generator, so the table cannot drift from the row."""
    text = (crossing.ROOT / "benches/noise.sp").read_text()
    head, found, control = text.partition(".control")
    sweep = re.search(r"^noise\s.*$", control, re.M)
    if not found or not sweep:
        raise MeasureError("benches/noise.sp: no .control block with a noise sweep")
    return head + CONTROL.format(sweep=sweep.group(0).strip())


def read_raw(path):
    """Vector names and real values of an ASCII rawfile of one plot."""
    text = Path(path).read_text()
    head, _, body = text.partition("Values:\n")
    if not body:
        raise MeasureError(f"{path}: no values")
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines()
             if line.count("\t") >= 3]
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    if not count or int(count.group(1)) != len(names):
        raise MeasureError(f"{path}: variable list does not match its count")
    numbers = np.array([float(word) for word in body.split()])
    width = len(names) + 1
    if numbers.size % width:
        raise MeasureError(f"{path}: {numbers.size} numbers for {len(names)} vectors")
    table = numbers.reshape(-1, width)[:, 1:]
    if names[0] != "frequency":
        raise MeasureError(f"{path}: first vector is not frequency")
    return {name: table[:, column] for column, name in enumerate(names)}


def device_totals(vectors):
    """Each device's total output density: a vector whose name is the prefix
    of its generators' names (name_source)."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            totals[name[len("onoise_"):]] = vectors[name]
    return totals


def labels(path):
    """Terminal nets of each device of the reduced macro, by instance name."""
    found = {}
    for words in subcircuits([path]).get(TOP, []):
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower()
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            found[words[0].lower()] = f"{model[-4:]} {'/'.join(nets[:3])}"
        elif model == "rppd":
            found[words[0].lower()] = f"rppd {'/'.join(nets[:2])}"
    return found


def table(point, out):
    deck = crossing.header(point) + crossing.cells() + stimulus()
    folder = out / point
    crossing.run(deck, folder)
    vectors = read_raw(folder / "sources.raw")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    total = float(np.sqrt(np.mean(vectors["inoise_spectrum"] ** 2)))
    rows = []
    for name, density in device_totals(vectors).items():
        referred = float(np.sqrt(np.mean((density / gain) ** 2)))
        rows.append((referred, name))
    rows.sort(reverse=True)
    return total, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest input-referred noise contributors, 18 dB code")
    parser.add_argument("--point", default="ss_hot")
    parser.add_argument("--show", type=int, default=10)
    parser.add_argument("--out", default=str(crossing.ROOT / "build/noise_table"))
    parser.add_argument("--extracted", action="store_true", help="run on the reduced extraction of the drawn macro")
    args = parser.parse_args(argv)
    if args.extracted:
        os.environ["RUMBA_EXTRACTED"] = "1"
    try:
        total, rows = table(args.point, Path(args.out))
    except MeasureError as error:
        print(f"{args.point}: FAILED {error}")
        return 1
    named = labels(crossing.ROOT / "build/reduced/rumba_gain.spice") if args.extracted else {}
    summed = float(np.sqrt(sum(value ** 2 for value, _ in rows)))
    view = "whole extracted macro" if args.extracted else "schematic"
    print(f"{args.point}, 18 dB code, {view}: {total * 1e9:.2f} nV/rtHz in all, "
          f"{summed * 1e9:.2f} nV/rtHz from the squares of {len(rows)} devices")
    print(f"{'device':44s} {'nV/rtHz':>8s} {'share':>7s}")
    for value, name in rows[:args.show]:
        short = name.removeprefix("n.xdut.").split(".n")[0]
        label = named.get(short.split(".")[-1], "") if args.extracted else ""
        text = f"{short} {label}".strip()
        print(f"{text:44s} {value * 1e9:8.2f} {100 * value ** 2 / total ** 2:6.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
