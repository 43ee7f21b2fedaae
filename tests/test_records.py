# ------------------------------------------------------------------------------
# test_records.py   IM3 and burst measurements of the model records
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rumba import records
from rumba.waveform import MeasureError

LOOP_TEXT = "arm0 = 1.002\nfu = 5.69e7\nydiv = 435\nfp = 1.94e8\nkp = -0.026\nqp = 0.62\n"
STEP = 0.25e-9
TIME = np.arange(12000) * STEP


def two_tones(tone_hz, lower=0.0, upper=0.0):
    wave = 0.5 * np.sin(2 * np.pi * tone_hz * TIME) + 0.5 * np.sin(2 * np.pi * (tone_hz + 1e6) * TIME)
    wave += lower * np.cos(2 * np.pi * (tone_hz - 1e6) * TIME)
    return wave + upper * np.cos(2 * np.pi * (tone_hz + 2e6) * TIME)


# ==============================================================================
# Intermodulation
# ==============================================================================

def test_known_im3():
    found = records.intermodulation(TIME, two_tones(10e6, lower=5e-4), 10e6)
    assert found["tone_v"] == pytest.approx(0.5, rel=1e-6)
    assert found["im3_dbc"] == pytest.approx(20 * math.log10(1e-3), abs=0.01)


def test_larger_product_either_side():
    low = records.intermodulation(TIME, two_tones(10e6, lower=5e-4, upper=5e-5), 10e6)
    high = records.intermodulation(TIME, two_tones(10e6, lower=5e-5, upper=5e-4), 10e6)
    assert low["im3_dbc"] == pytest.approx(high["im3_dbc"], abs=0.01)
    assert low["im3_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_tone_off_bin_fails():
    with pytest.raises(MeasureError):
        records.intermodulation(TIME, two_tones(10.25e6), 10.25e6)


def test_missing_tones_fail():
    with pytest.raises(MeasureError):
        records.intermodulation(TIME, np.zeros_like(TIME), 10e6)


def test_record_too_short():
    with pytest.raises(MeasureError):
        records.intermodulation(TIME[:4000], two_tones(10e6)[:4000], 10e6)


# ==============================================================================
# Bursts
# ==============================================================================

def burst_record(taus, period=3.2e-6, on=1.6e-6, step=0.5e-9):
    time = np.arange(int(round(period * len(taus) / step))) * step
    enable, envelope, codes = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, tau in enumerate(taus):
        start = 0.4e-6 + index * period
        inside = (time >= start) & (time < start + on)
        enable[inside] = 3.3
        codes[(time >= start - 0.4e-6) & (time < start + period - 0.4e-6)] = index
        since = time[inside] - start
        envelope[inside] = 1 - (1 + since / tau) * np.exp(-since / tau)
    tone = 0.25 * envelope * np.sin(2 * np.pi * 5e6 * time)
    return time, enable, 1.65 + tone, 1.65 - tone, codes


def test_each_burst_timed():
    time, enable, outp, outn, codes = burst_record([10e-9, 30e-9])
    found = records.bursts(time, enable, outp, outn, codes)
    assert len(found) == 2
    assert found[0]["code"] == 0 and found[1]["code"] == 1
    # two lags settle to 1 % at 6.64 tau, sampled on the sine
    assert found[0]["t_signal_ns"] == pytest.approx(66.4, abs=10)
    assert found[1]["t_signal_ns"] == pytest.approx(199, abs=25)
    assert found[1]["t_signal_ns"] > 2.5 * found[0]["t_signal_ns"]


def test_slower_burst_found_in_either_order():
    time, enable, outp, outn, codes = burst_record([30e-9, 10e-9])
    found = records.bursts(time, enable, outp, outn, codes)
    assert found[0]["t_signal_ns"] > 2.5 * found[1]["t_signal_ns"]


def test_enable_never_moves():
    time, _, outp, outn, codes = burst_record([10e-9])
    with pytest.raises(MeasureError):
        records.bursts(time, np.zeros_like(time), outp, outn, codes)


def test_burst_without_falling_edge():
    time, enable, outp, outn, codes = burst_record([10e-9])
    enable[time > 0.4e-6] = 3.3
    with pytest.raises(MeasureError):
        records.bursts(time, enable, outp, outn, codes)


# ==============================================================================
# Parameters
# ==============================================================================

def test_params_read(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(LOOP_TEXT)
    assert records.read_params(path)["qp"] == 0.62


def test_params_missing(tmp_path):
    with pytest.raises(MeasureError):
        records.read_params(tmp_path / "params.txt")


def test_params_garbled(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(LOOP_TEXT.replace("5.69e7", "fast"))
    with pytest.raises(MeasureError):
        records.read_params(path)


def test_anchor_read(tmp_path):
    path = tmp_path / "im3_anchor.txt"
    path.write_text("transistor_im3_dbc = -70.10\nmodel_im3_dbc = -71.60\ndifference_db = -1.50\nrun = x\n")
    found = records.read_anchor(path)
    assert found["difference_db"] == pytest.approx(-1.5)
    assert "-1.50 dB" in records.anchor_line(found)


def test_anchor_missing(tmp_path):
    with pytest.raises(MeasureError):
        records.read_anchor(tmp_path / "im3_anchor.txt")


def test_anchor_garbled(tmp_path):
    path = tmp_path / "im3_anchor.txt"
    path.write_text("transistor_im3_dbc = -70.10\nmodel_im3_dbc = nope\ndifference_db = -1.50\n")
    with pytest.raises(MeasureError):
        records.read_anchor(path)
    path.write_text("transistor_im3_dbc = -70.10\ndifference_db = -1.50\n")
    with pytest.raises(MeasureError):
        records.read_anchor(path)


def test_params_of_the_old_poles_refused(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("arm0 = 1.002\nf0 = 1.3e8\n")
    with pytest.raises(MeasureError):
        records.read_params(path)


def test_params_of_the_zero_and_lag_refused(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(LOOP_TEXT + "fz = 4.5e7\nfl = 8e7\ntff = 3.6e-10\n")
    with pytest.raises(MeasureError):
        records.read_params(path)


def test_params_without_the_pole_pair(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(LOOP_TEXT.replace("qp = 0.62\n", ""))
    with pytest.raises(MeasureError):
        records.read_params(path)
