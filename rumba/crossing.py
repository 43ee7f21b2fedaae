# ------------------------------------------------------------------------------
# crossing.py   Testbench runs at corners and range crossings
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"

# name          process  vdd  temp  passives
POINTS = {
    "tt":          ("tt", 3.3,  27, "typ"),
    "ss_cold":     ("ss", 3.0, -40, "wcs"),
    "ss_hot":      ("ss", 3.0,  85, "wcs"),
    "ff_cold":     ("ff", 3.6, -40, "bcs"),
    "ff_hot":      ("ff", 3.6,  85, "bcs"),
    "ff_hot_3v0":  ("ff", 3.0,  85, "bcs"),
    "ss_cold_bcs": ("ss", 3.0, -40, "bcs"),
    "ss_hot_bcs":  ("ss", 3.0,  85, "bcs"),
    "ff_cold_wcs": ("ff", 3.6, -40, "wcs"),
    "ff_hot_wcs":  ("ff", 3.6,  85, "wcs"),
}
CROSSINGS = ["ss_cold", "ff_hot_3v0", "ss_cold_bcs", "ss_hot_bcs", "ff_cold_wcs", "ff_hot_wcs"]


def header(point):
    """Model sections, options, temperature and supply of one point."""
    if point not in POINTS:
        raise MeasureError(f"unknown point {point}")
    process, vdd, temp, passives = POINTS[point]
    return "\n".join([
        f"* run at {point}, {process} transistors, {passives} passives, {vdd} V, {temp} C",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{passives}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/models/cornerDIO.lib dio_{process}",
        f".option seed=1 {OPTIONS}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


# The drawn views, as make reduced and signoff extract write them: the whole
# macro reduced, and each leaf block for the testbenches of one block
EXTRACTED = ["build/reduced/rumba_gain.spice", "build/reduced/srn.spice", "build/extracted/inbuf.spice",
             "build/extracted/curamp.spice", "build/extracted/cmfb.spice", "build/extracted/bias.spice"]


def netlist_folder():
    return Path(os.environ.get("RUMBA_NETLISTS", ROOT / "build/netlist"))


def extracted():
    return os.environ.get("RUMBA_EXTRACTED") == "1"


def cells():
    """The leaf netlists, as make netlists writes them, or the drawn views.

    The drawn views come first, so the testbenches' own copy of rumba_gain
    (spice/rumba_gain.spice), which ngspice sees later, is ignored.
    """
    if extracted():
        netlists = [ROOT / path for path in EXTRACTED]
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise MeasureError(f"missing extracted views: {', '.join(missing)} (make extracted)")
        return "".join(f".include {path}\n" for path in netlists)
    netlists = sorted(netlist_folder().glob("*.spice"))
    if not netlists:
        raise MeasureError("no netlists in build/netlist: run make netlists")
    return "".join(f".include {path}\n" for path in netlists)


def spiceinit(folder):
    # Decks name their includes from the project's root, as signoff runs them
    lines = ["set num_threads=1", f"set sourcepath = ( {ROOT} {ROOT / 'benches'} )"]
    for model in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]:
        lines.append(f"osdi '{MODELS}/osdi/{model}.osdi'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, post=None):
    """Run one deck in its own folder and return the figures it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        posted = subprocess.run(post, shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
        log += posted.stdout + posted.stderr
        if posted.returncode:
            result = posted
    (folder / "run.log").write_text(log)
    if result.returncode or re.search(r"^\s*Error", log, re.M):
        raise MeasureError(f"{folder}: run failed, see run.log")
    figures = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            continue
    return figures


def bench_run(bench, point, out):
    """One testbench of the sign-off configuration at one point."""
    config = tomllib.loads((ROOT / "signoff/rumba_gain.toml").read_text())
    entry = next((item for item in config["bench"] if item["name"] == bench), None)
    if entry is None or "deck" not in entry:
        raise MeasureError(f"no deck bench {bench}")
    deck = header(point) + cells() + f".include {ROOT / entry['deck']}\n.end\n"
    post = entry.get("post", "").replace("$SIGNOFF_DIR", str(out)) or None
    return run(deck, out, post)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run testbenches at corners and range crossings")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--points", default=",".join(CROSSINGS))
    parser.add_argument("--out", default=str(ROOT / "build/crossing"))
    parser.add_argument("--extracted", action="store_true", help="run on the drawn views (RUMBA_EXTRACTED=1)")
    args = parser.parse_args(argv)
    if args.extracted:
        os.environ["RUMBA_EXTRACTED"] = "1"
    status = 0
    for bench in args.benches:
        for point in args.points.split(","):
            try:
                figures = bench_run(bench, point, Path(args.out) / bench / point)
            except MeasureError as error:
                print(f"{bench} {point}: FAILED {error}")
                status = 1
                continue
            text = ", ".join(f"{name}={value:.5g}" for name, value in figures.items())
            print(f"{bench} {point}: {text}")
    return status


if __name__ == "__main__":
    sys.exit(main())
