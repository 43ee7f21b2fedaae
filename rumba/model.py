# ------------------------------------------------------------------------------
# model.py   Verilog-A model fit and its agreement with transistors
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from .bandwidth import corner_frequency
from .waveform import MeasureError, fixed_step, read_wrdata
from .wakeup import wake_time

ROOT = Path(__file__).resolve().parent.parent
CODES = list(range(10))
STEP_DB = 2.0
PINS = "inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss"
BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 100.0
REFERENCE_HZ = 1e6
TONE_HZ = 5e6
TONE_CYCLES = 5
NOISE_BAND = (1e3, 12e6)
AMPLITUDE_TOL = 0.01
CM_TOL = 0.010

# ==============================================================================
# Readers
# ==============================================================================


def read_response(path):
    """Frequency and complex response from a wrdata file of real and imaginary parts."""
    frequency, values, _ = read_wrdata(path)
    if values.shape[1] != 2:
        raise MeasureError(f"{path}: expected real and imaginary columns")
    return frequency, values[:, 0] + 1j * values[:, 1]


def read_density(path):
    frequency, values, _ = read_wrdata(path)
    if values.shape[1] != 1 or np.any(values[:, 0] <= 0):
        raise MeasureError(f"{path}: expected one positive noise density column")
    return frequency, values[:, 0]


def read_figure(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None


# ==============================================================================
# Gain and loop
# ==============================================================================


def gain_at(frequency, response, reference_hz=REFERENCE_HZ):
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise MeasureError(f"reference {reference_hz:g} Hz is outside the sweep")
    return float(np.interp(math.log10(reference_hz), np.log10(frequency), np.abs(response)))


def arms(gains):
    """Conductance of each arm over 1/Rf: R0, then the one that each code adds."""
    gains = np.asarray(gains, dtype=float)
    if len(gains) != len(CODES) or not np.all(np.isfinite(gains)):
        raise MeasureError(f"expected {len(CODES)} finite gains")
    added = np.diff(gains, prepend=0.0)
    if np.any(added <= 0):
        raise MeasureError("gain does not rise with every code")
    return added


LOOP_TOP_HZ = 80e6
LOOP_NAMES = ["fu", "ydiv", "fp", "kp", "qp"]
LOOP_START = [50e6, 100.0, 150e6, 0.0, 0.8]
POSITIVE = ("fu", "ydiv", "fp", "qp")


def loop_gain(frequency, gin, loop):
    """Differential loop gain: an integrator times one damped pole pair.

    The input network shares the summing-node current with the amplifier, so
    the integrator falls as (ydiv + 2) / (ydiv + 1 + gin).
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    wu = 2 * np.pi * loop["fu"] * (loop["ydiv"] + 2) / (loop["ydiv"] + 1 + gin)
    wp = 2 * np.pi * loop["fp"] * math.exp(loop["kp"] * (gin - 1))
    return wu / (s * (1 + s / (wp * loop["qp"]) + (s / wp) ** 2))


def closed_loop(frequency, gin, loop):
    """Closed loop, the input current into S times T/(1 + T)."""
    t = loop_gain(frequency, gin, loop)
    return gin * t / (1 + t)


def bandwidth(frequency, response):
    return corner_frequency(frequency, 20 * np.log10(np.abs(response)), REFERENCE_HZ)


def unpack_loop(x):
    values = dict(zip(LOOP_NAMES, x))
    for name in POSITIVE:
        values[name] = math.exp(values[name])
    return values


def fit_loop(frequency, loops, gains, top_hz=LOOP_TOP_HZ):
    """Loop parameters from T at every code, 1 MHz to top_hz."""
    frequency = np.asarray(frequency, dtype=float)
    if not (len(loops) == len(gains) == len(CODES)):
        raise MeasureError(f"expected {len(CODES)} loop gains and gains")
    if frequency[0] > REFERENCE_HZ or frequency[-1] < top_hz:
        raise MeasureError(f"the sweep does not cover {REFERENCE_HZ:g} to {top_hz:g} Hz")
    for loop in loops:
        if len(loop) != len(frequency) or not np.all(np.isfinite(loop)):
            raise MeasureError("a loop gain is not a number or not on the sweep")
        if abs(loop[np.argmin(abs(frequency - REFERENCE_HZ))]) < 2:
            raise MeasureError("a loop gain is below 2 at the reference frequency")
    band = (frequency >= REFERENCE_HZ) & (frequency <= top_hz)

    def residual(x):
        loop = unpack_loop(x)
        parts = []
        for measured, gain in zip(loops, gains):
            error = np.log(loop_gain(frequency[band], gain, loop) / measured[band])
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    start = [math.log(value) if name in POSITIVE else value for name, value in zip(LOOP_NAMES, LOOP_START)]
    found = least_squares(residual, start, method="lm", max_nfev=20000)
    if not found.success or not np.all(np.isfinite(found.x)):
        raise MeasureError(f"loop fit did not converge: {found.message}")
    return unpack_loop(found.x)


def loop_error(frequency, loops, gains, loop, top_hz=LOOP_TOP_HZ):
    """rms natural-log error of the fitted loop gain, 1 MHz to top_hz, worst code."""
    band = (frequency >= REFERENCE_HZ) & (frequency <= top_hz)
    return max(float(np.sqrt(np.mean(np.abs(np.log(loop_gain(frequency[band], gain, loop) / measured[band])) ** 2)))
               for measured, gain in zip(loops, gains))


def group_delay(frequency, response, at_hz):
    """Group delay in s at at_hz, from the unwrapped phase."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[1] <= at_hz <= frequency[-2]:
        raise MeasureError(f"{at_hz:g} Hz is outside the sweep")
    phase = np.unwrap(np.angle(response))
    delay = -np.gradient(phase, 2 * np.pi * frequency)
    return float(np.interp(math.log10(at_hz), np.log10(frequency), delay))


def delay_error(frequency, reference, model, at_hz=30e6):
    """Largest group-delay difference at at_hz over every code, in s."""
    if len(reference) != len(model) or not reference:
        raise MeasureError("reference and model differ in length")
    return max(abs(group_delay(frequency, found, at_hz) - group_delay(frequency, wanted, at_hz))
               for wanted, found in zip(reference, model))


def passband_error(frequency, reference, model, edge_hz=40e6):
    """Largest magnitude difference in dB, 1 MHz to edge_hz, over every code."""
    keep = (frequency >= REFERENCE_HZ) & (frequency <= edge_hz)
    if not np.any(keep) or len(reference) != len(model):
        raise MeasureError("no common passband to compare")
    return max(float(np.max(np.abs(20 * np.log10(np.abs(found[keep] / wanted[keep])))))
               for wanted, found in zip(reference, model))


def worst_error(reference, model):
    """Largest magnitude of model over reference less one, in %, and its index."""
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.shape != model.shape or reference.size == 0:
        raise MeasureError("reference and model differ in length")
    if np.any(reference <= 0) or not np.all(np.isfinite(model)):
        raise MeasureError("a value is not a positive number")
    error = 100 * (model / reference - 1)
    index = int(np.argmax(np.abs(error)))
    return float(error[index]), index


# ==============================================================================
# Third-order terms
# ==============================================================================


def phasors(time, value, f0, cycles):
    """Fundamental and third-harmonic phasors over the last whole cycles, and the record's start."""
    step = fixed_step(time)
    samples = int(round(cycles / (f0 * step)))
    if samples > len(value) or samples < 16 * cycles:
        raise MeasureError("record too short for the cycles asked")
    spectrum = np.fft.rfft(np.asarray(value[-samples:], dtype=float)) * 2 / samples
    return spectrum[cycles], spectrum[3 * cycles], float(time[-samples])


def fit_distortion(tones, f0, loop):
    """b3 and c3 from the third harmonic at two or more codes.

    tones holds (gain, input peak, record start, fundamental, third) for each
    code, the input a sine of that differential peak. The input-side term
    reaches the output through the closed loop, the output-side term is
    divided by one plus the loop gain, both at 3 f0.
    """
    if len(tones) < 2:
        raise MeasureError("two codes needed to part the input and output terms")
    rows, wanted = [], []
    for gain, peak, start, fundamental, third in tones:
        drive = peak * np.exp(1j * (2 * np.pi * f0 * start - np.pi / 2))
        closed = closed_loop([3 * f0], gain, loop)[0]
        suppression = 1 + loop_gain([3 * f0], gain, loop)[0]
        rows.append([-drive ** 3 / 4 * closed, -fundamental ** 3 / (4 * suppression)])
        wanted.append(third)
    rows, wanted = np.array(rows), np.array(wanted)
    system = np.vstack([rows.real, rows.imag])
    target = np.concatenate([wanted.real, wanted.imag])
    (b3, c3), *_ = np.linalg.lstsq(system, target, rcond=None)
    return {"b3": float(b3), "c3": float(c3)}


# ==============================================================================
# Noise
# ==============================================================================


def fit_noise(frequency, densities, gains, temp_c, band=NOISE_BAND):
    """White and flicker parts of the input noise and of the summing-node noise.

    densities are input-referred (V/rtHz) at two or more codes, with the
    testbench's source resistors in them; that part is taken off first.
    """
    if len(densities) != len(gains) or len(densities) < 2:
        raise MeasureError("two codes or more, one density a gain")
    source = 4 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHMS
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 4:
        raise MeasureError("too few noise points in the band")
    rows, wanted = [], []
    for density, gain in zip(densities, gains):
        power = density[keep] ** 2 - source
        if np.any(power <= 0):
            raise MeasureError("noise below the source resistors' own")
        inverse = 1 / frequency[keep]
        block = np.column_stack([np.ones_like(inverse), inverse, np.ones_like(inverse) / gain ** 2, inverse / gain ** 2])
        rows.append(block / power[:, None])
        wanted.append(np.ones_like(power))
    values, _ = nnls(np.vstack(rows), np.concatenate(wanted))
    return dict(zip(["in_white", "in_flick", "sum_white", "sum_flick"], map(float, values)))


# ==============================================================================
# Wake-up
# ==============================================================================


def lag_multiple(fraction):
    """x at which two equal first-order lags leave (1 + x) exp(-x) of a step."""
    if not 0 < fraction < 1:
        raise MeasureError(f"settling fraction {fraction:g} outside (0, 1)")
    return brentq(lambda x: (1 + x) * math.exp(-x) - fraction, 1e-9, 100)


def fit_wake(t_signal_ns, t_cm_ns, vcm_off, vcm_final, amplitude_tol=AMPLITUDE_TOL, cm_tol=CM_TOL):
    """Signal and common-mode lag time constants that settle when the transistors did."""
    if t_signal_ns <= 0 or t_cm_ns <= 0:
        raise MeasureError("wake-up times must be positive")
    tau_sig = t_signal_ns * 1e-9 / lag_multiple(amplitude_tol)
    step = abs(vcm_off - vcm_final)
    tau_cm = t_cm_ns * 1e-9 / lag_multiple(cm_tol / step) if step > cm_tol else tau_sig
    return {"tau_sig": tau_sig, "tau_cm": tau_cm, "vcm_off": vcm_off}


# ==============================================================================
# Runs
# ==============================================================================


def transistor_dut(header=None, netlist=None):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run as a signoff command bench)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    return f".include {header}\n.include {netlist}\n"


def model_dut(params, vdd, temp):
    card = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return "\n".join([
        f".param vdd={vdd}",
        f".temp {temp}",
        ".option method=gear reltol=1e-4",
        f".model rumba_gain_fit rumba_gain {card}",
        f".subckt rumba_gain {PINS}",
        f"nmodel {PINS} rumba_gain_fit",
        ".ends rumba_gain",
        "",
    ])


def deck(dut, bench, static_code=True):
    """A testbench of benches/ around either device, as one deck."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    code = f".include {ROOT / 'benches/code.inc'}\n" if static_code else ""
    return f"* {bench}\n{dut}.include {ROOT / 'benches/testbench.inc'}\n{code}{body}\n.end\n"


ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open", re.I | re.M)


def simulate(text, folder, spiceinit=None):
    """Run one deck in its folder. Returns the log; a failed run raises MeasureError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        raise MeasureError(f"ngspice failed in {folder}, see run.log")
    return log


BENCHES = ["model_ac.sp", "model_noise.sp", "model_thd.sp", "model_wake.sp"]
LOOP_BENCH = "model_loop.sp"
LOOP_REPORT_HZ = [5e6, 15e6, 40e6]


def run_benches(dut, folder, benches=BENCHES):
    """Every fit testbench around one device, its records gathered in folder. Returns the logs by bench."""
    logs = {}
    for bench in benches:
        own = folder / bench[:-3]
        logs[bench] = simulate(deck(dut, bench), own)
        for path in own.glob("*.txt"):
            path.rename(folder / path.name)
    return logs


def per_code(folder, stem):
    """One complex response a code from STEMk.txt, all on one frequency scale."""
    frequency, found = None, []
    for code in CODES:
        scale, response = read_response(folder / f"{stem}{code}.txt")
        if frequency is not None and not np.array_equal(scale, frequency):
            raise MeasureError(f"{stem} files of the codes swept on different frequencies")
        frequency = scale
        found.append(response)
    return frequency, found


def responses(folder):
    return per_code(folder, "ac")


def loops(folder):
    return per_code(folder, "loop")


def tone_records(folder, gains):
    tones = []
    for code in (0, 9):
        time, values, _ = read_wrdata(folder / f"thd{code}.txt")
        if values.shape[1] != 2:
            raise MeasureError(f"thd{code}.txt: expected outp and outn")
        fundamental, third, start = phasors(time, values[:, 0] - values[:, 1], TONE_HZ, TONE_CYCLES)
        peak = 1.0 / 10 ** (code * STEP_DB / 20)
        tones.append((gains[code], peak, start, fundamental, third))
    return tones


def wake_record(folder):
    time, values, _ = read_wrdata(folder / "wake.txt")
    if values.shape[1] != 3:
        raise MeasureError("wake.txt: expected en, outp, outn")
    found = wake_time(time, values[:, 0], values[:, 1], values[:, 2], TONE_HZ)
    before = (time > 0.8e-6) & (time < 1.0e-6)
    if not np.any(before):
        raise MeasureError("wake.txt: no samples before the enable edge")
    found["vcm_off"] = float(np.mean((values[before, 1] + values[before, 2]) / 2))
    return found


def fit_leak(path, vcm_off, vdd):
    """Leakage of a floating output to each rail: the conductance at 1 Hz, split to hold vcm_off."""
    frequency, values, _ = read_wrdata(path)
    if values.shape[1] != 2 or frequency[0] > 10:
        raise MeasureError(f"{path}: expected the real and imaginary output admittance from 1 Hz")
    conductance = float(values[0, 0])
    if not conductance > 0:
        raise MeasureError(f"{path}: output conductance {conductance:g} S is not positive")
    if not -0.1 < vcm_off < vdd + 0.1:
        raise MeasureError(f"off level {vcm_off:g} V lies outside the supply")
    share = min(max(vcm_off / vdd, 0.0), 1.0)
    return {"gleak_vdd": conductance * share, "gleak_vss": conductance * (1 - share)}


def fit(folder, vdd):
    """Every model parameter from the transistor runs in folder."""
    frequency, found = responses(folder)
    loop_frequency, measured = loops(folder)
    if not np.array_equal(frequency, loop_frequency):
        raise MeasureError("loop gains and closed loops swept on different frequencies")
    gains = [gain_at(frequency, response) for response in found]
    params = {f"arm{index}": value for index, value in enumerate(arms(gains))}
    loop = fit_loop(frequency, measured, gains)
    params |= loop
    params |= fit_distortion(tone_records(folder, gains), TONE_HZ, loop)
    noise_frequency, density0 = read_density(folder / "noise0.txt")
    _, density9 = read_density(folder / "noise9.txt")
    params |= fit_noise(noise_frequency, [density0, density9], [gains[0], gains[9]], float(os.environ["SIGNOFF_TEMP"]))
    woken = wake_record(folder)
    lags = fit_wake(woken["t_signal_ns"], woken["t_cm_ns"], woken["vcm_off"], woken["cm_final"])
    params |= fit_leak(folder / "leak.txt", lags.pop("vcm_off"), vdd)
    params |= lags
    return params


def figures(folder, prefix):
    """Bandwidth, gain error, noise and wake-up of one device's runs."""
    frequency, found = responses(folder)
    gains = np.array([gain_at(frequency, response) for response in found])
    nominal = 10 ** (np.array(CODES) * STEP_DB / 20)
    bands = np.array([bandwidth(frequency, response) for response in found])
    noise_frequency, density9 = read_density(folder / "noise9.txt")
    band = (noise_frequency >= 1e6) & (noise_frequency <= 12e6)
    return {
        f"{prefix}bw": bands,
        f"{prefix}bw_min_mhz": float(bands.min()) / 1e6,
        f"{prefix}gain_error_db": float(np.max(np.abs(20 * np.log10(gains / nominal)))),
        f"{prefix}noise_nv": math.sqrt(float(np.mean(density9[band] ** 2))) * 1e9,
        f"{prefix}t_wake_ns": wake_record(folder)["t_wake_ns"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rumba.model", description="fit the Verilog-A model at this corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR or --folder")
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if name not in os.environ:
                raise MeasureError(f"{name} is not set")
        folder = Path(args.folder)
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

        # transistors
        circuit = folder / "transistors"
        logs = run_benches(transistor_dut(), circuit, BENCHES + [LOOP_BENCH])
        params = fit(circuit, vdd)
        params["idd"] = read_figure(logs["model_ac.sp"], "idd_a")

        # model, through the same testbenches
        model = folder / "model"
        run_benches(model_dut(params, vdd, temp), model)
        (folder / "params.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in params.items()))

        measured = figures(circuit, "transistor_")
        predicted = figures(model, "model_")
        error, code = worst_error(measured["transistor_bw"], predicted["model_bw"])
        frequency, wanted = responses(circuit)
        found = responses(model)[1]
        deviation = passband_error(frequency, wanted, found)
        delay = delay_error(frequency, wanted, found)
        gains = [gain_at(frequency, response) for response in wanted]
        _, measured_loops = loops(circuit)
        loop_rms = loop_error(frequency, measured_loops, gains, params)
        model_tones = tone_records(model, [1.0] * 10)
        circuit_tones = tone_records(circuit, [1.0] * 10)
    except MeasureError as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        return 1

    print(f"bw_error_pct = {abs(error):.4g}")
    print(f"bw_error_code = {code}")
    print(f"passband_error_db = {deviation:.4g}")
    print(f"gd_error_30m_ns = {delay * 1e9:.4g}")
    print(f"loop_fit_rms = {loop_rms:.4g}")
    for hz in LOOP_REPORT_HZ:
        index = int(np.argmin(abs(frequency - hz)))
        for code in (0, 9):
            circuit_db = 20 * math.log10(abs(measured_loops[code][index]))
            model_db = 20 * math.log10(abs(loop_gain(frequency[index], gains[code], params)))
            print(f"transistor_loop_{code}_{hz / 1e6:.0f}m_db = {circuit_db:.4g}")
            print(f"model_loop_{code}_{hz / 1e6:.0f}m_db = {model_db:.4g}")
    for name in ("bw_min_mhz", "gain_error_db", "noise_nv", "t_wake_ns"):
        print(f"model_{name} = {predicted['model_' + name]:.5g}")
        print(f"transistor_{name} = {measured['transistor_' + name]:.5g}")
    for label, (model_tone, circuit_tone) in zip(("0db", "18db"), zip(model_tones, circuit_tones)):
        print(f"model_hd3_{label}_dbc = {20 * math.log10(abs(model_tone[4] / model_tone[3])):.4g}")
        print(f"transistor_hd3_{label}_dbc = {20 * math.log10(abs(circuit_tone[4] / circuit_tone[3])):.4g}")
    for name, value in params.items():
        print(f"fit_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
