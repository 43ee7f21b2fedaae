# ------------------------------------------------------------------------------
# test_bandwidth.py   -3 dB bandwidth and worst code
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rumba import bandwidth
from rumba.waveform import MeasureError

FREQUENCY = np.logspace(5, np.log10(2e9), 200)


def one_pole(pole_hz, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (FREQUENCY / pole_hz) ** 2)


def test_one_pole():
    assert bandwidth.corner_frequency(FREQUENCY, one_pole(50e6), 1e6) == pytest.approx(50e6, rel=0.005)


def test_gain_offset_does_not_move_corner():
    assert bandwidth.corner_frequency(FREQUENCY, one_pole(50e6, 18.0), 1e6) == pytest.approx(50e6, rel=0.005)


def test_two_poles():
    gain = one_pole(60e6) + one_pole(60e6)
    # Two equal poles: -3 dB at p * sqrt(sqrt(2) - 1)
    assert bandwidth.corner_frequency(FREQUENCY, gain, 1e6) == pytest.approx(60e6 * np.sqrt(np.sqrt(2) - 1), rel=0.005)


def test_rising_response_fails():
    with pytest.raises(MeasureError):
        bandwidth.corner_frequency(FREQUENCY, -one_pole(50e6), 1e6)


def test_reference_outside_sweep():
    with pytest.raises(MeasureError):
        bandwidth.corner_frequency(FREQUENCY, one_pole(50e6), 10e3)


def shaped(dip_db, peak_db):
    """Flat 6 dB response with a dip centred on 30 MHz and a peak on 120 MHz."""
    octaves = np.log2(FREQUENCY)
    return (6.0 - dip_db * np.exp(-((octaves - np.log2(30e6)) / 0.5) ** 2)
            + peak_db * np.exp(-((octaves - np.log2(120e6)) / 0.5) ** 2))


def test_passband_droop_and_peak():
    found = bandwidth.passband(FREQUENCY, shaped(1.2, 1.5), 1e6, 40e6)
    assert found["droop_db"] == pytest.approx(1.2, abs=0.02)
    assert found["peak_db"] == pytest.approx(1.5, abs=0.02)


def test_passband_signs():
    # A response that rises in band has no droop, and its in-band rise is a peak
    found = bandwidth.passband(FREQUENCY, shaped(-0.5, 0.0), 1e6, 40e6)
    assert found["droop_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["peak_db"] == pytest.approx(0.5, abs=0.02)
    assert bandwidth.passband(FREQUENCY, one_pole(50e6), 1e6, 40e6)["peak_db"] < 0.01


def test_passband_edge_outside_sweep():
    with pytest.raises(MeasureError):
        bandwidth.passband(FREQUENCY, shaped(1.0, 1.0), 1e6, 5e9)
    with pytest.raises(MeasureError):
        bandwidth.passband(FREQUENCY, shaped(1.0, 1.0), 50e6, 40e6)


def test_worst_code_both_orders():
    found = bandwidth.over_codes([60e6, 45e6, 50e6])
    assert found["bw_min"] == 45e6 and found["code_min"] == 1
    assert found["bw_spread"] == pytest.approx(60 / 45)
    found = bandwidth.over_codes([50e6, 45e6, 60e6][::-1])
    assert found["bw_min"] == 45e6 and found["code_min"] == 1
    assert found["bw_spread"] == pytest.approx(60 / 45)


def test_empty_and_bad_values():
    with pytest.raises(MeasureError):
        bandwidth.over_codes([])
    with pytest.raises(MeasureError):
        bandwidth.over_codes([50e6, float("nan")])


def test_cli_files_in_code_order(tmp_path, capsys):
    for code, pole in enumerate([70e6, 55e6]):
        with open(tmp_path / f"bw{code}.txt", "w") as handle:
            handle.write(f"frequency gain{code}\n")
            np.savetxt(handle, np.column_stack([FREQUENCY, one_pole(pole, 2.0 * code)]))
    files = [str(tmp_path / f"bw{code}.txt") for code in range(2)]
    assert bandwidth.main(files) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["bw0_mhz"]) == pytest.approx(70, rel=0.005)
    assert float(printed["bw_min_mhz"]) == pytest.approx(55, rel=0.005)
    assert int(printed["bw_min_code"]) == 1
    assert float(printed["bw_spread"]) == pytest.approx(70 / 55, rel=0.01)


def test_cli_worst_droop_and_peak_both_orders(tmp_path, capsys):
    for order, shapes in enumerate([[(0.4, 0.2), (1.1, 1.6)], [(1.1, 1.6), (0.4, 0.2)]]):
        for code, (dip, peak) in enumerate(shapes):
            with open(tmp_path / f"bw{order}{code}.txt", "w") as handle:
                handle.write(f"frequency gain{code}\n")
                np.savetxt(handle, np.column_stack([FREQUENCY, shaped(dip, peak) + one_pole(1e9)]))
        files = [str(tmp_path / f"bw{order}{code}.txt") for code in range(2)]
        assert bandwidth.main(files) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(printed["droop_max_db"]) == pytest.approx(1.1, abs=0.02)
        assert float(printed["peak_max_db"]) == pytest.approx(1.6, abs=0.1)
        assert int(printed["droop_max_code"]) == 1 - order


def test_cli_light_load_counts_for_shape_only(tmp_path, capsys):
    for name, pole, dip, peak in [("heavy", 70e6, 0.2, 0.0), ("light", 1e9, 1.5, 1.4)]:
        with open(tmp_path / f"{name}.txt", "w") as handle:
            handle.write("frequency gain0\n")
            np.savetxt(handle, np.column_stack([FREQUENCY, shaped(dip, peak) + one_pole(pole)]))
    assert bandwidth.main([str(tmp_path / "heavy.txt"), "--light", str(tmp_path / "light.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["bw_spread"]) == pytest.approx(1.0)
    assert int(printed["peak_max_light"]) == 1
    assert float(printed["peak_max_db"]) == pytest.approx(1.4, abs=0.1)
    assert int(printed["droop_max_light"]) == 1
    assert float(printed["droop_max_db"]) == pytest.approx(1.5, abs=0.05)


def test_cli_missing_and_garbled(tmp_path):
    assert bandwidth.main([str(tmp_path / "none.txt")]) != 0
    (tmp_path / "bw.txt").write_text("frequency gain\n1e5 0\n1e6 nan\n1e7 -1\n1e8 -5\n")
    assert bandwidth.main([str(tmp_path / "bw.txt")]) != 0
    with open(tmp_path / "good.txt", "w") as handle:
        handle.write("frequency gain0\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, one_pole(70e6)]))
    assert bandwidth.main([str(tmp_path / "good.txt")]) == 0
    assert bandwidth.main([str(tmp_path / "good.txt"), "--light", str(tmp_path / "none.txt")]) != 0
    assert bandwidth.main([str(tmp_path / "good.txt"), "--light", str(tmp_path / "bw.txt")]) != 0
