# ------------------------------------------------------------------------------
# test_wakeup.py   Wake-up time from the enable edge
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rumba import wakeup
from rumba.waveform import MeasureError

F0 = 5e6
STEP = 0.5e-9
TIME = np.arange(0, 4e-6 + STEP / 2, STEP)


def record(edge=1e-6, signal_on=1.3e-6, cm_on=1.5e-6, amplitude=0.25, cm=1.65):
    enable = np.where(TIME >= edge, 3.3, 0.0)
    sine = amplitude * np.sin(2 * np.pi * F0 * TIME) * (TIME >= signal_on)
    common = np.where(TIME >= cm_on, cm, 0.0)
    return enable, common + sine, common - sine


def test_known_times():
    found = wakeup.wake_time(TIME, *record(), F0)
    assert found["t_signal_ns"] == pytest.approx(300, abs=1)
    assert found["t_cm_ns"] == pytest.approx(500, abs=1)
    assert found["t_wake_ns"] == pytest.approx(500, abs=1)
    assert found["amplitude"] == pytest.approx(0.5, rel=1e-6)


def test_worst_of_signal_and_cm_both_orders():
    assert wakeup.wake_time(TIME, *record(signal_on=1.3e-6, cm_on=1.5e-6), F0)["t_wake_ns"] == pytest.approx(500, abs=1)
    assert wakeup.wake_time(TIME, *record(signal_on=1.5e-6, cm_on=1.3e-6), F0)["t_wake_ns"] == pytest.approx(500, abs=1)


def test_small_error_inside_tolerance():
    enable, outp, outn = record()
    late = TIME > 2e-6
    outp = outp + 0.004 * late
    outn = outn + 0.004 * late
    # 4 mV of common-mode step stays within 10 mV
    assert wakeup.wake_time(TIME, enable, outp, outn, F0)["t_cm_ns"] == pytest.approx(500, abs=1)


def test_amplitude_one_percent():
    enable, outp, outn = record()
    scale = np.where(TIME < 2.5e-6, 1.02, 1.0)
    found = wakeup.wake_time(TIME, enable, 1.65 + (outp - 1.65) * scale, 1.65 + (outn - 1.65) * scale, F0)
    assert 1400 < found["t_signal_ns"] <= 1500


def test_edge_after_power_down():
    enable, outp, outn = record()
    enable = np.where(TIME < 0.2e-6, 3.3, enable)
    assert wakeup.wake_time(TIME, enable, outp, outn, F0)["t_wake_ns"] == pytest.approx(500, abs=1)


def test_falling_edge_only_fails():
    enable, outp, outn = record()
    with pytest.raises(MeasureError):
        wakeup.wake_time(TIME, 3.3 - enable, outp, outn, F0)


def test_never_settles_fails():
    enable, outp, outn = record()
    outp = outp + 0.05 * np.sin(2 * np.pi * 0.3e6 * TIME) * (TIME > 3.9e-6)
    with pytest.raises(MeasureError):
        wakeup.wake_time(TIME, enable, outp, outn, F0)


def test_cli(tmp_path, capsys):
    enable, outp, outn = record()
    with open(tmp_path / "wake.txt", "w") as handle:
        handle.write("time v(en) v(outp) v(outn)\n")
        np.savetxt(handle, np.column_stack([TIME, enable, outp, outn]))
    assert wakeup.main([str(tmp_path / "wake.txt"), "--f0", "5e6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["t_wake_ns"]) == pytest.approx(500, abs=1)


def test_cli_wrong_columns(tmp_path):
    with open(tmp_path / "wake.txt", "w") as handle:
        np.savetxt(handle, np.column_stack([TIME, TIME, TIME]))
    assert wakeup.main([str(tmp_path / "wake.txt"), "--f0", "5e6"]) != 0
    assert wakeup.main([str(tmp_path / "none.txt"), "--f0", "5e6"]) != 0


def write_record(path, **timing):
    enable, outp, outn = record(**timing)
    with open(path, "w") as handle:
        handle.write("time v(en) v(outp) v(outn)\n")
        np.savetxt(handle, np.column_stack([TIME, enable, outp, outn]))
    return str(path)


def test_cli_worst_record_both_orders(tmp_path, capsys):
    early = write_record(tmp_path / "early.txt", cm_on=1.3e-6)
    late = write_record(tmp_path / "late.txt", cm_on=1.7e-6)
    for files, names, worst in [([early, late], "0,9", "9"), ([late, early], "9,0", "9")]:
        assert wakeup.main(files + ["--f0", "5e6", "--names", names]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(printed["t_wake_ns"]) == pytest.approx(700, abs=1)
        assert printed["worst_record"] == worst
        assert float(printed["t_wake_ns_0"]) == pytest.approx(300, abs=1)


def test_cli_one_record_missing_fails(tmp_path):
    early = write_record(tmp_path / "early.txt")
    assert wakeup.main([early, str(tmp_path / "none.txt"), "--f0", "5e6"]) != 0
    assert wakeup.main([early, early, "--f0", "5e6", "--names", "0"]) != 0
