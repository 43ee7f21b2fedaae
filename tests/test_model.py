# ------------------------------------------------------------------------------
# test_model.py   Verilog-A model fitting code
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rumba import model
from rumba.waveform import MeasureError

FREQUENCY = np.logspace(5, math.log10(2e9), 240)
GAINS = 10 ** (np.arange(10) / 10)
POLES = {"f0": 120e6, "ydiv": 12.0, "q0": 1.3, "q1": -0.02}


def responses(poles=POLES):
    return [gain * model.shape(FREQUENCY, gain, poles) for gain in GAINS]


# ==============================================================================
# Gain and poles
# ==============================================================================

def test_arms_from_gains():
    found = model.arms(GAINS)
    assert found[0] == pytest.approx(1.0)
    assert found[9] == pytest.approx(GAINS[9] - GAINS[8])
    assert np.sum(found) == pytest.approx(GAINS[9])


def test_arms_need_rising_gain():
    with pytest.raises(MeasureError):
        model.arms(GAINS[::-1])


def test_arms_need_ten_codes():
    with pytest.raises(MeasureError):
        model.arms(GAINS[:9])


def test_gain_at_reference():
    response = 3.0 * model.shape(FREQUENCY, 3.0, POLES)
    assert model.gain_at(FREQUENCY, response) == pytest.approx(3.0, rel=1e-3)


def test_known_poles_recovered():
    found = model.fit_poles(FREQUENCY, responses(), GAINS)
    for name in ("f0", "ydiv", "q0"):
        assert found[name] == pytest.approx(POLES[name], rel=0.01)
    assert found["q1"] == pytest.approx(POLES["q1"], abs=0.002)


def test_pole_order_kept():
    # q0 above one puts the integrator above the second pole; swapped, q0 would be 1/1.3
    found = model.fit_poles(FREQUENCY, responses(), GAINS)
    w0 = 2 * math.pi * found["f0"] * math.sqrt((found["ydiv"] + 2) / (found["ydiv"] + 2))
    assert w0 * found["q0"] / (w0 / found["q0"]) == pytest.approx(1.3 ** 2, rel=0.02)


def test_bandwidth_falls_with_code():
    bands = [model.bandwidth(FREQUENCY, response) for response in responses()]
    assert all(later < earlier for earlier, later in zip(bands, bands[1:]))


def test_closed_loop_from_loop_gain():
    loop = model.loop_gain(FREQUENCY, 2.0, POLES)
    assert np.allclose(loop / (1 + loop), model.shape(FREQUENCY, 2.0, POLES))
    # integrator: loop gain falls 20 dB a decade well below the second pole
    assert abs(loop[0] / loop[24]) == pytest.approx(10 ** (np.log10(FREQUENCY[24] / FREQUENCY[0])), rel=0.01)


def test_worst_error_either_order():
    reference = [100.0, 100.0, 100.0]
    assert model.worst_error(reference, [105.0, 92.0, 101.0]) == (pytest.approx(-8.0), 1)
    assert model.worst_error(reference, [92.0, 105.0, 101.0]) == (pytest.approx(-8.0), 0)
    assert model.worst_error(reference, [101.0, 105.0, 92.0]) == (pytest.approx(-8.0), 2)


def test_worst_error_length_mismatch():
    with pytest.raises(MeasureError):
        model.worst_error([100.0, 100.0], [100.0])


def test_worst_error_bad_value():
    with pytest.raises(MeasureError):
        model.worst_error([100.0, 0.0], [100.0, 100.0])


# ==============================================================================
# Third-order terms
# ==============================================================================

def loop_record(gain, peak, b3, c3, poles, f0=5e6, cycles=5, settle=8, per_cycle=4000):
    """Time record of the model's loop equations, integrated by RK4."""
    w0 = 2 * math.pi * poles["f0"] * math.sqrt((poles["ydiv"] + 2) / (poles["ydiv"] + 1 + gain))
    q = poles["q0"] + poles["q1"] * (gain - 1)
    wu, wp = w0 * q, w0 / q
    step = 1 / (f0 * per_cycle)
    count = (settle + cycles) * per_cycle

    def slope(t, state):
        drive = peak * math.sin(2 * math.pi * f0 * t)
        shaped = drive - b3 * drive ** 3
        out = state[1] - c3 * state[1] ** 3
        return np.array([wu * (gain * shaped - out), wp * (state[0] - state[1])])

    state, time, values = np.zeros(2), np.arange(count + 1) * step, []
    for t in time:
        values.append(state[1] - c3 * state[1] ** 3)
        k1 = slope(t, state)
        k2 = slope(t + step / 2, state + step / 2 * k1)
        k3 = slope(t + step / 2, state + step / 2 * k2)
        k4 = slope(t + step, state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return time[:-1], np.array(values[:-1])


def test_phasor_of_known_sine():
    time = np.arange(4000) * 0.25e-9
    value = 0.8 * np.cos(2 * np.pi * 5e6 * time + 0.3) + 0.01 * np.cos(2 * np.pi * 15e6 * time - 1.1)
    fundamental, third, start = model.phasors(time, value, 5e6, 5)
    assert abs(fundamental) == pytest.approx(0.8, rel=1e-6)
    assert np.angle(fundamental) == pytest.approx(0.3, abs=1e-6)
    assert abs(third) == pytest.approx(0.01, rel=1e-6)
    assert np.angle(third) == pytest.approx(-1.1, abs=1e-6)
    assert start == 0.0


def test_known_third_order_terms_recovered():
    b3, c3 = 0.002, 0.008
    tones = []
    for gain in (GAINS[0], GAINS[9]):
        peak = 1.0 / gain
        time, value = loop_record(gain, peak, b3, c3, POLES)
        fundamental, third, start = model.phasors(time, value, 5e6, 5)
        tones.append((gain, peak, start, fundamental, third))
    found = model.fit_distortion(tones, 5e6, POLES)
    assert found["b3"] == pytest.approx(b3, rel=0.05)
    assert found["c3"] == pytest.approx(c3, rel=0.05)


def test_distortion_needs_two_codes():
    with pytest.raises(MeasureError):
        model.fit_distortion([(1.0, 1.0, 0.0, 1.0, 1e-3)], 5e6, POLES)


# ==============================================================================
# Noise and wake-up
# ==============================================================================

def test_known_noise_recovered():
    frequency = np.logspace(3, 7.3, 90)
    known = {"in_white": 9e-17, "in_flick": 4e-12, "sum_white": 3e-16, "sum_flick": 2e-11}
    source = 4 * model.BOLTZMANN * 300.15 * model.SOURCE_OHMS
    densities = [np.sqrt(known["in_white"] + known["in_flick"] / frequency
                         + (known["sum_white"] + known["sum_flick"] / frequency) / gain ** 2 + source)
                 for gain in (GAINS[0], GAINS[9])]
    found = model.fit_noise(frequency, densities, [GAINS[0], GAINS[9]], 27.0)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=0.01)


def test_noise_below_source_fails():
    frequency = np.logspace(3, 7, 40)
    with pytest.raises(MeasureError):
        model.fit_noise(frequency, [np.full(40, 1e-10)] * 2, [1.0, 7.9], 27.0)


def test_lag_multiple():
    x = model.lag_multiple(0.01)
    assert (1 + x) * math.exp(-x) == pytest.approx(0.01)
    assert x == pytest.approx(6.638, abs=0.001)


def test_known_wake_recovered():
    tau_sig, tau_cm = 15e-9, 22e-9
    t_signal = tau_sig * model.lag_multiple(0.01) * 1e9
    t_cm = tau_cm * model.lag_multiple(0.010 / 0.2) * 1e9
    found = model.fit_wake(t_signal, t_cm, 1.85, 1.65)
    assert found["tau_sig"] == pytest.approx(tau_sig, rel=1e-6)
    assert found["tau_cm"] == pytest.approx(tau_cm, rel=1e-6)


def test_wake_small_cm_step_follows_signal():
    found = model.fit_wake(100.0, 50.0, 1.655, 1.65)
    assert found["tau_cm"] == found["tau_sig"]


# ==============================================================================
# Missing and garbled input
# ==============================================================================

def test_missing_response(tmp_path):
    with pytest.raises(MeasureError):
        model.read_response(tmp_path / "ac0.txt")


def test_garbled_response(tmp_path):
    path = tmp_path / "ac0.txt"
    path.write_text("frequency re0 im0\n1e5 1.0 oops\n2e5 1.0 0.0\n3e5 1.0 0.0\n4e5 1.0 0.0\n")
    with pytest.raises(MeasureError):
        model.read_response(path)


def test_one_code_missing(tmp_path):
    for code in model.CODES[:-1]:
        rows = "".join(f"{f:.6e} 1.0 0.0\n" for f in FREQUENCY)
        (tmp_path / f"ac{code}.txt").write_text("frequency re im\n" + rows)
    with pytest.raises(MeasureError):
        model.responses(tmp_path)


def test_figure_printed_twice():
    with pytest.raises(MeasureError):
        model.read_figure("idd_a = 1e-3\nidd_a = 2e-3\n", "idd_a")


def test_figure_garbled():
    with pytest.raises(MeasureError):
        model.read_figure("idd_a = nan?\n", "idd_a")


def test_command_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main(["--folder", str(tmp_path)]) == 1
