# ------------------------------------------------------------------------------
# reduce.py   simulation netlist of a drawn resistor array, from Magic's extraction
# ------------------------------------------------------------------------------
# Magic extracts every finger of a switch as its own transistor, every dummy
# unit as an rppd with both ends on one net, and every overlap and side wall
# between two wires as a coupling capacitor. For srn that is 196 transistors,
# 173 dummies and 3555 coupling capacitors, and the macro's transient
# testbenches run three to four times slower than on the schematic. This
# script writes the netlist that the macro sign-off simulates instead:
#
#   1. an rppd whose two ends are one net (a dummy) is left out: it carries
#      no current, and its model's own capacitance from that net to its body
#      goes with it, which is nothing for a dummy with both ends on vss;
#   2. the fingers of one transistor (same gate, bulk, model, length and the
#      same pair of drain and source nets) become one device with ng fingers,
#      w, ad, as, pd and ps summed, a source-drain swap undone first;
#   3. a coupling capacitor under the threshold (1 fF) between two nets that
#      are not supplies is moved to ground: its value goes from each of its
#      two nets to the ground net, as a sign-off extractor's coupling
#      threshold does. The loop testbench's core keeps every coupling
#      (--core-threshold 0), because many small ones from the switch nodes
#      and the input lines add up to the input's path into S outside the
#      loop, which that testbench measures.
#
# Every other line (the larger coupling capacitors, the grounded ones, the
# resistors and the Rfloat lines) is kept as Magic wrote it.
#
# For the whole macro it also writes the core that the loop testbench breaks:
# the same subcircuit with each common-mode control net (vco, vcz) cut in
# two and both halves brought out as ports. Every MOS gate and MIM capacitor
# on the net goes to NET_amp: curamp's loads or Z sources and its common-mode
# Miller capacitors, as at curamp's own port. Everything else goes to
# NET_cmfb: cmfb's output devices, its power-down pull and the wiring.

import argparse
import re
import sys
from collections import OrderedDict

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class ReduceError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter (f p n u m)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def reduce_subckt(lines, threshold, ground, supplies):
    """Reduced lines of one flat subcircuit, and counts of what was changed."""
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends"):
        raise ReduceError("expected exactly one .subckt ... .ends")
    ports = header[0].split()[2:]
    if ground not in ports:
        raise ReduceError(f"ground net {ground} is not a port")
    quiet = set(supplies) | {ground}

    kept = []
    fingers = OrderedDict()
    grounded = OrderedDict()
    counts = {"dummies": 0, "fingers": 0, "devices": 0, "coupling_grounded": 0,
              "coupling_kept": 0}
    for line in lines[:-1]:
        fields = line.split()
        if not fields or line.startswith("*") or line.lower().startswith(".subckt"):
            kept.append(line)
            continue
        kind = fields[0][0].upper()
        if kind == "X" and len(fields) >= 5 and fields[4] == "rppd":
            if fields[1] == fields[2]:
                counts["dummies"] += 1
                continue
            kept.append(line)
        elif kind == "X" and len(fields) >= 6 and fields[5] in MOS_MODELS:
            params = {}
            for item in fields[6:]:
                if "=" not in item:
                    raise ReduceError(f"unparsed transistor parameter {item!r}: {line.strip()}")
                key, value = item.split("=", 1)
                params[key] = value
            missing = [key for key in SUMMED + ("l",) if key not in params]
            if missing:
                raise ReduceError(f"transistor without {', '.join(missing)}: {line.strip()}")
            drain, gate, source, bulk = fields[1:5]
            size = {key: number(params[key]) for key in SUMMED}
            if source < drain:
                drain, source = source, drain
                size["ad"], size["as"] = size["as"], size["ad"]
                size["pd"], size["ps"] = size["ps"], size["pd"]
            key = (drain, gate, source, bulk, fields[5], params["l"])
            fingers.setdefault(key, []).append(size)
            counts["fingers"] += 1
        elif kind == "C":
            if len(fields) != 4:
                raise ReduceError(f"unparsed capacitor: {line.strip()}")
            a, b, value = fields[1], fields[2], number(fields[3])
            if a in quiet or b in quiet or value >= threshold:
                if a not in quiet and b not in quiet:
                    counts["coupling_kept"] += 1
                kept.append(line)
                continue
            for net in (a, b):
                grounded[net] = grounded.get(net, 0.0) + value
            counts["coupling_grounded"] += 1
        elif kind in "RX":
            kept.append(line)
        else:
            raise ReduceError(f"unexpected element: {line.strip()}")

    for index, (key, parts) in enumerate(fingers.items()):
        drain, gate, source, bulk, model, length = key
        total = {name: sum(part[name] for part in parts) for name in SUMMED}
        kept.append(
            f"XR{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} "
            f"ng={len(parts)} ad={total['ad']:.6g} as={total['as']:.6g} "
            f"pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0\n")
    counts["devices"] = len(fingers)
    for index, (net, value) in enumerate(grounded.items()):
        kept.append(f"CG{index} {net} {ground} {value:.6g}\n")
    kept.append(lines[-1])
    return kept, counts


def open_loops(lines, nets, name):
    """The reduced subcircuit renamed to name, each net in nets cut at the MOS gates it drives."""
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ReduceError("expected exactly one .subckt")
    fields = lines[header[0]].split()
    ports = fields[2:]
    for net in nets:
        if net in ports:
            raise ReduceError(f"{net} is a port, not an inner net")
    extra = [f"{net}_{side}" for net in nets for side in ("amp", "cmfb")]
    found = {(net, side): 0 for net in nets for side in ("amp", "cmfb")}
    result = []
    for index, line in enumerate(lines):
        fields = line.split()
        if index == header[0]:
            result.append(" ".join([".subckt", name] + ports + extra) + "\n")
            continue
        if not fields or line.startswith("*") or line.lower().startswith(".ends"):
            result.append(f".ends {name}\n" if line.lower().startswith(".ends") else line)
            continue
        mos = fields[0][0].upper() == "X" and len(fields) >= 6 and fields[5] in MOS_MODELS
        mim = fields[0][0].upper() == "X" and "cap_cmim" in fields
        changed = False
        for position in range(1, len(fields)):
            if "=" in fields[position] or fields[position] not in nets:
                continue
            side = "amp" if mim or (mos and position == 2) else "cmfb"
            found[(fields[position], side)] += 1
            fields[position] = f"{fields[position]}_{side}"
            changed = True
        result.append(" ".join(fields) + "\n" if changed else line)
    missing = [f"{net}_{side}" for (net, side), count in found.items() if not count]
    if missing:
        raise ReduceError(f"nothing lands on {', '.join(missing)}: the cut is not a loop break")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's extracted netlist (one flat .subckt)")
    parser.add_argument("target", help="reduced netlist to write")
    parser.add_argument("--threshold", type=float, default=1e-15,
                        help="coupling capacitors below this move to ground (F)")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--supply", action="append", default=["vdd"])
    parser.add_argument("--core", help="also write the core with the --open nets cut, here")
    parser.add_argument("--open", default="vco,vcz", help="nets that the core cuts, comma separated")
    parser.add_argument("--core-name", default="rumba_gain_core")
    parser.add_argument("--core-threshold", type=float, default=0.0,
                        help="coupling threshold of the core (F)")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = [line for line in handle if line.strip()]
        reduced, counts = reduce_subckt(lines, args.threshold, args.ground, args.supply)
        core = None
        if args.core:
            whole, _ = reduce_subckt(lines, args.core_threshold, args.ground, args.supply)
            core = open_loops(whole, args.open.split(","), args.core_name)
    except (OSError, ReduceError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* Generated by rumba/reduce.py from {args.source}; do not edit.\n")
        handle.writelines(reduced)
    if core:
        with open(args.core, "w") as handle:
            handle.write(f"* Generated by rumba/reduce.py from {args.source}, "
                         f"{args.open} cut for the loop testbench; do not edit.\n")
            handle.writelines(core)
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
