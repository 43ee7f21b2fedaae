# ------------------------------------------------------------------------------
# wakeup.py   Wake-up time from an enable-edge transient
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from .waveform import MeasureError, fixed_step, read_wrdata


def settled_since(time, error, limit):
    """First time after which |error| stays within limit, or None."""
    outside = np.nonzero(np.abs(error) > limit)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1] + 1])


def edge_time(time, enable, level):
    """Time of the first rising crossing of level by the enable waveform."""
    rising = np.nonzero((enable[:-1] < level) & (enable[1:] >= level))[0]
    if len(rising) == 0:
        raise MeasureError("no rising enable edge in the record")
    index = rising[0] + 1
    t0, t1, v0, v1 = time[index - 1], time[index], enable[index - 1], enable[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def wake_time(time, enable, outp, outn, f0, cycles=4, amplitude_tol=0.01, cm_tol=0.010):
    """Enable edge to the time the output stays on its final sine and level.

    The final state is a least-squares fit of a sine at f0 plus offset over the
    last whole cycles. The differential output must then stay within
    amplitude_tol of the fitted amplitude, point by point, and the output common
    mode within cm_tol of its final value.
    """
    step = fixed_step(time)
    samples = int(round(cycles / (f0 * step)))
    if samples < 8 or samples > len(time) // 2:
        raise MeasureError("record too short for the final-state fit")
    swing = float(np.max(enable) - np.min(enable))
    if swing <= 0:
        raise MeasureError("enable never moves")
    start = edge_time(time, enable, float(np.min(enable)) + swing / 2)

    differential = outp - outn
    common = (outp + outn) / 2
    tail = slice(len(time) - samples, len(time))
    phase = 2 * math.pi * f0 * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis[tail], differential[tail], rcond=None)
    amplitude = math.hypot(coefficients[0], coefficients[1])
    if amplitude <= 0:
        raise MeasureError("no output signal at f0")
    final_cm = float(np.mean(common[tail]))

    after = time >= start
    signal_settled = settled_since(time[after], differential[after] - basis[after] @ coefficients, amplitude_tol * amplitude)
    cm_settled = settled_since(time[after], common[after] - final_cm, cm_tol)
    if signal_settled is None or cm_settled is None:
        raise MeasureError("output never settles within the record")
    return {
        "t_wake_ns": (max(signal_settled, cm_settled) - start) * 1e9,
        "t_signal_ns": (signal_settled - start) * 1e9,
        "t_cm_ns": (cm_settled - start) * 1e9,
        "amplitude": amplitude,
        "cm_final": final_cm,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rumba.wakeup")
    parser.add_argument("files", nargs="+", help="wrdata of en, outp, outn, one record a code")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--names", help="comma-separated label of each record, printed after its figures")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    names = args.names.split(",") if args.names else [str(index) for index in range(len(args.files))]
    if len(names) != len(args.files):
        print("Error: --names must label every record", file=sys.stderr)
        return 1
    try:
        found = []
        for path in args.files:
            time, values, _ = read_wrdata(path)
            if values.shape[1] != 3:
                raise MeasureError(f"{path}: expected en, outp, outn")
            found.append(wake_time(time, values[:, 0], values[:, 1], values[:, 2], args.f0, args.cycles))
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    figures = ("t_wake_ns", "t_signal_ns", "t_cm_ns", "amplitude", "cm_final")
    if len(found) > 1:
        for name, record in zip(names, found):
            for figure in figures:
                print(f"{args.prefix}{figure}_{name} = {record[figure]:.6g}")
    worst = max(range(len(found)), key=lambda index: found[index]["t_wake_ns"])
    for figure in figures:
        print(f"{args.prefix}{figure} = {found[worst][figure]:.6g}")
    print(f"{args.prefix}worst_record = {names[worst]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
