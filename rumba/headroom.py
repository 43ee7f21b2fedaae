# ------------------------------------------------------------------------------
# headroom.py   Saturation margin of every device over a signal cycle
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import crossing
from .waveform import MeasureError, read_wrdata

TOP = "rumba_gain"
LIMIT = 0.05

# Devices that are meant to leave saturation: switches, enable inverters,
# power-down pulls and the start-up branch
SKIP = {
    "srn":    r".*",
    "curamp": r"xmen[pn]|xmpd\d",
    "cmfb":   r"xmen[pn]|xmpd\d",
    "inbuf":  r"xmen[pn]|xmoff\w*|xmsw[pn]|xmhld",
    "bias":   r"xms[psid]|xmi[pn]|xmpd|xmnd",
}

STIMULUS = """
.include {benches}/code.inc
.param code={code}
vinp    sinp 0 sin(0.9  {peak} 5meg)
vinn    sinn 0 sin(0.9 -{peak} 5meg)
ven     en   0 {{vdd}}
.options reltol=1e-5 method=gear
.control
set wr_singlescale
set wr_vecnames
save {saves}
tran 0.5n 1.4u 1.2u 0.5n
wrdata margin.txt {saves}
.endc
.end
"""


def subcircuits(paths):
    """Instance lines of every subcircuit in the netlists, by name."""
    table, name = {}, None
    for path in paths:
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                table[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                table[name].append(words)
    return table


def devices(table, cell, path):
    """(path, kind, cell) of every kit MOS under an instance of cell."""
    found = []
    for words in table.get(cell, []):
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower()
        name = f"{path}.{words[0].lower()}"
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            found.append((name, model, cell))
        elif model in table:
            found.extend(devices(table, model, name))
    return found


def measured(found):
    kept = []
    for name, model, cell in found:
        leaf = name.rsplit(".", 1)[1]
        if cell in SKIP and re.fullmatch(SKIP[cell], leaf):
            continue
        kept.append((name, model, cell))
    return kept


# On the extracted macro a device is known by its nets. Switches and the
# enable, power-down and start-up devices are skipped by the nets they touch.
DRAWN_SKIP = re.compile(r"xsrn[pn]_\w*|en|\w*enb|\w*en_b|xbias_st")


def drawn_devices(path):
    """(path, kind, nets) of every MOS of the reduced macro netlist."""
    found = []
    for words in subcircuits([path]).get(TOP, []):
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower()
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        terminals = nets[:4]
        if len(set(terminals[:3])) == 1 or any(DRAWN_SKIP.fullmatch(net) for net in terminals[:3]):
            continue
        label = "/".join(terminals[:3])
        found.append((f"xdut.{words[0].lower()}", model, label))
    return found


def margins(folder, found):
    _, values, names = read_wrdata(folder / "margin.txt")
    if values.shape[1] != len(found):
        raise MeasureError(f"{values.shape[1]} columns for {len(found)} devices")
    return {name: float(np.min(values[:, column])) for column, (name, _, _) in enumerate(found)}


def run(point, code, out):
    root = crossing.ROOT
    if crossing.extracted():
        found = drawn_devices(root / "build/reduced/rumba_gain.spice")
    else:
        netlists = sorted(crossing.netlist_folder().glob("*.spice")) + sorted((root / "spice").glob("*.spice"))
        found = measured(devices(subcircuits(netlists), TOP, "xdut"))
    if not found:
        raise MeasureError("no devices found under rumba_gain")
    saves = " ".join(f"@n.{name}.n{model}[vsat]" for name, model, _ in found)
    deck = (crossing.header(point) + crossing.cells()
            + f".include {root}/benches/fixture.inc\n"
            + STIMULUS.format(benches=root / "benches", code=code,
                              peak=0.5 / 10 ** (2 * code / 20), saves=saves))
    folder = out / f"{point}_code{code}"
    crossing.run(deck, folder)
    table = margins(folder, found)
    if crossing.extracted():
        labels = {name: label for name, _, label in found}
        table = {f"{name} ({labels[name]})": value for name, value in table.items()}
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="least Vds - Vdsat of every device over a 2 Vpp, 5 MHz cycle")
    parser.add_argument("--points", default="tt,ss_cold,ss_hot,ff_cold,ff_hot," + ",".join(crossing.CROSSINGS[1:]))
    parser.add_argument("--codes", default="0,9")
    parser.add_argument("--out", default=str(crossing.ROOT / "build/headroom"))
    parser.add_argument("--show", type=int, default=3)
    parser.add_argument("--extracted", action="store_true", help="run on the reduced extraction of the drawn macro")
    args = parser.parse_args(argv)
    if args.extracted:
        os.environ["RUMBA_EXTRACTED"] = "1"
    status = 0
    for point in args.points.split(","):
        for code in (int(word) for word in args.codes.split(",")):
            try:
                table = run(point, code, Path(args.out))
            except MeasureError as error:
                print(f"{point} code {code}: FAILED {error}")
                status = 1
                continue
            worst = sorted(table.items(), key=lambda item: item[1])
            text = ", ".join(f"{name[5:]} {value * 1e3:+.0f} mV" for name, value in worst[:args.show])
            flag = "below" if worst[0][1] < LIMIT else "ok"
            print(f"{point} code {code}: {flag}, worst {text}")
            if worst[0][1] < LIMIT:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
