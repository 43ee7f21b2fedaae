# ------------------------------------------------------------------------------
# test_views.py   macro ports agree across netlist, symbol, stub and LEF
# ------------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def netlist_ports():
    text = (ROOT / "spice/rumba_gain.spice").read_text()
    return re.search(r"^\.subckt rumba_gain (.*)$", text, re.M).group(1).split()


def symbol_ports():
    text = (ROOT / "cells/rumba_gain.sym").read_text()
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}$", text, re.M)


def stub_ports():
    text = (ROOT / "verilog/rumba_gain.v").read_text()
    header = re.search(r"module rumba_gain \((.*?)\);", text, re.S).group(1)
    return re.findall(r"(?:input|output|inout)\s+wire\s+(\w+)", header)


def lef_pins():
    text = (ROOT / "lef/rumba_gain.lef").read_text()
    return re.findall(r"^\s*PIN (\w+)$", text, re.M)


def test_symbol_follows_the_netlist_order():
    assert symbol_ports() == netlist_ports()


def test_stub_follows_the_netlist_order():
    assert stub_ports() == netlist_ports()


def test_lef_has_every_port_once():
    assert sorted(lef_pins()) == sorted(netlist_ports())


def test_symbol_directions():
    text = (ROOT / "cells/rumba_gain.sym").read_text()
    directions = dict(re.findall(r"\{name=(\w+) dir=(\w+)\}", text))
    assert {directions[name] for name in ("outp", "outn")} == {"out"}
    assert {directions[name] for name in ("vdd", "vss")} == {"inout"}
