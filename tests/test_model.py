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
LOOP = {"fu": 57e6, "ydiv": 435.0, "fp": 194e6, "kp": -0.026, "qp": 0.62}


def loops(loop=LOOP):
    return [model.loop_gain(FREQUENCY, gain, loop) for gain in GAINS]


def responses(loop=LOOP):
    return [model.closed_loop(FREQUENCY, gain, loop) for gain in GAINS]


def worse(loop, **changes):
    return dict(loop) | changes


# ==============================================================================
# Gain and loop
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
    response = model.closed_loop(FREQUENCY, 3.0, LOOP)
    assert model.gain_at(FREQUENCY, response) == pytest.approx(3.0, rel=1e-3)


def test_known_loop_recovered():
    found = model.fit_loop(FREQUENCY, loops(), GAINS)
    for name in ("fu", "ydiv", "fp", "qp"):
        assert found[name] == pytest.approx(LOOP[name], rel=0.01)
    assert found["kp"] == pytest.approx(LOOP["kp"], rel=0.01)
    assert model.loop_error(FREQUENCY, loops(), GAINS, found) < 1e-3


def test_loop_gain_doubled_is_caught():
    found = model.fit_loop(FREQUENCY, [2 * loop for loop in loops()], GAINS)
    assert found["fu"] == pytest.approx(2 * LOOP["fu"], rel=0.01)
    assert model.loop_error(FREQUENCY, loops(), GAINS, found) > 0.5


def test_pole_pair_halved_is_caught():
    halved = worse(LOOP, fp=LOOP["fp"] / 2)
    found = [model.closed_loop(FREQUENCY, gain, halved) for gain in GAINS]
    assert model.passband_error(FREQUENCY, responses(), found) > 0.3
    assert model.loop_error(FREQUENCY, loops(), GAINS, halved) > 0.1


def test_swapped_integrator_and_pair_are_caught():
    swapped = worse(LOOP, fu=LOOP["fp"], fp=LOOP["fu"])
    found = [model.closed_loop(FREQUENCY, gain, swapped) for gain in GAINS]
    assert model.passband_error(FREQUENCY, responses(), found) > 0.3
    assert model.loop_error(FREQUENCY, loops(), GAINS, swapped) > 0.1
    bands = [model.bandwidth(FREQUENCY, response) for response in responses()]
    error, _ = model.worst_error(bands, [model.bandwidth(FREQUENCY, response) for response in found])
    assert abs(error) > 10


def test_loop_fit_needs_ten_codes():
    with pytest.raises(MeasureError):
        model.fit_loop(FREQUENCY, loops()[:9], GAINS[:9])


def test_loop_fit_refuses_a_broken_loop():
    broken = loops()
    broken[4] = np.full_like(broken[4], np.nan)
    with pytest.raises(MeasureError):
        model.fit_loop(FREQUENCY, broken, GAINS)


def test_loop_fit_refuses_a_short_loop():
    broken = loops()
    broken[6] = broken[6][:-3]
    with pytest.raises(MeasureError):
        model.fit_loop(FREQUENCY, broken, GAINS)


def test_loop_fit_needs_the_band():
    keep = FREQUENCY < 60e6
    with pytest.raises(MeasureError):
        model.fit_loop(FREQUENCY[keep], [loop[keep] for loop in loops()], GAINS)


def test_integrator_follows_the_current_division():
    low, high = loops()[0][0], loops()[9][0]
    expected = (LOOP["ydiv"] + 1 + GAINS[0]) / (LOOP["ydiv"] + 1 + GAINS[9])
    assert abs(high / low) == pytest.approx(expected, rel=1e-4)


def test_closed_loop_from_loop_gain():
    loop = model.loop_gain(FREQUENCY, 2.0, LOOP)
    assert np.allclose(2.0 * loop / (1 + loop), model.closed_loop(FREQUENCY, 2.0, LOOP))
    # integrator: loop gain falls 20 dB a decade well below its corners
    assert abs(loop[0] / loop[24]) == pytest.approx(FREQUENCY[24] / FREQUENCY[0], rel=0.02)


def test_passband_error_either_order():
    reference = responses()
    low = [response * (0.9 if index == 2 else 1.0) for index, response in enumerate(reference)]
    high = [response * (1.05 if index == 7 else 1.0) for index, response in enumerate(reference)]
    both = [a * b / r for a, b, r in zip(low, high, reference)]
    expected = -20 * math.log10(0.9)
    assert model.passband_error(FREQUENCY, reference, both) == pytest.approx(expected)
    assert model.passband_error(FREQUENCY, both, reference) == pytest.approx(expected)
    assert model.passband_error(FREQUENCY, reference, high) == pytest.approx(20 * math.log10(1.05))


def test_passband_error_ignores_out_of_band():
    reference = responses()
    found = [response * np.where(FREQUENCY > 41e6, 2.0, 1.0) for response in reference]
    assert model.passband_error(FREQUENCY, reference, found) == pytest.approx(0.0)


def test_group_delay_of_known_pole():
    pole = 1 / (1 + 1j * FREQUENCY / 100e6)
    ratio = 30 / 100
    expected = 1 / (2 * math.pi * 100e6) / (1 + ratio ** 2)
    assert model.group_delay(FREQUENCY, pole, 30e6) == pytest.approx(expected, rel=0.01)


def test_delay_error_either_order():
    reference = responses()
    late = [response * np.exp(-2j * np.pi * FREQUENCY * (2e-9 if index == 3 else 0.5e-9))
            for index, response in enumerate(reference)]
    assert model.delay_error(FREQUENCY, reference, late) == pytest.approx(2e-9, rel=0.01)
    assert model.delay_error(FREQUENCY, late, reference) == pytest.approx(2e-9, rel=0.01)
    assert model.delay_error(FREQUENCY, late[::-1], reference[::-1]) == pytest.approx(2e-9, rel=0.01)


def test_loop_error_either_order():
    measured = loops()
    for index in (1, 8):
        bent = list(measured)
        bent[index] = bent[index] * 1.2
        assert model.loop_error(FREQUENCY, bent, GAINS, LOOP) == pytest.approx(math.log(1.2), rel=1e-6)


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

def loop_record(gain, peak, b3, c3, loop, f0=5e6, cycles=5, settle=8, per_cycle=4000):
    """Time record of the model's loop equations, integrated by RK4."""
    wu = 2 * math.pi * loop["fu"] * (loop["ydiv"] + 2) / (loop["ydiv"] + 1 + gain)
    wp = 2 * math.pi * loop["fp"] * math.exp(loop["kp"] * (gain - 1))
    step = 1 / (f0 * per_cycle)
    count = (settle + cycles) * per_cycle

    def slope(t, state):
        integ, pair, rate = state
        drive = peak * math.sin(2 * math.pi * f0 * t)
        out = pair - c3 * pair ** 3
        d_integ = wu * (gain * (drive - b3 * drive ** 3) - out)
        return np.array([d_integ, wp * rate, wp * (integ - pair - rate / loop["qp"])])

    state, time, values = np.zeros(3), np.arange(count + 1) * step, []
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
        time, value = loop_record(gain, peak, b3, c3, LOOP)
        fundamental, third, start = model.phasors(time, value, 5e6, 5)
        tones.append((gain, peak, start, fundamental, third))
    found = model.fit_distortion(tones, 5e6, LOOP)
    assert found["b3"] == pytest.approx(b3, rel=0.05)
    assert found["c3"] == pytest.approx(c3, rel=0.05)


def test_distortion_needs_two_codes():
    with pytest.raises(MeasureError):
        model.fit_distortion([(1.0, 1.0, 0.0, 1.0, 1e-3)], 5e6, LOOP)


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


def test_one_loop_missing(tmp_path):
    rows = "".join(f"{f:.6e} 50.0 -10.0\n" for f in FREQUENCY)
    for code in model.CODES[1:]:
        (tmp_path / f"loop{code}.txt").write_text("frequency re im\n" + rows)
    with pytest.raises(MeasureError):
        model.loops(tmp_path)


def test_leak_split_holds_the_off_level(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text("frequency yre yim\n" + "".join(f"{f} 2e-9 {f}e-11\n" for f in range(1, 5)))
    found = model.fit_leak(path, 0.33, 3.3)
    assert found["gleak_vdd"] + found["gleak_vss"] == pytest.approx(2e-9)
    assert found["gleak_vdd"] * 3.3 / 2e-9 == pytest.approx(0.33)


def test_leak_garbled(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text("frequency yre yim\n" + "".join(f"{f} -2e-9 {f}e-11\n" for f in range(1, 5)))
    with pytest.raises(MeasureError):
        model.fit_leak(path, 0.33, 3.3)
    path.write_text("frequency yre\n" + "".join(f"{f} 2e-9\n" for f in range(1, 5)))
    with pytest.raises(MeasureError):
        model.fit_leak(path, 0.33, 3.3)
