# ------------------------------------------------------------------------------
# test_noise_table.py   noise contributors from an ngspice rawfile
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rumba.noise_table import device_totals, read_raw
from rumba.waveform import MeasureError

# Two devices, one with generator names that hold spaces, as ngspice writes
# them for the kit's resistor
RAW = """\
Title: * noise case
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xdut.xm1.nsg13_hv_nmos\tvoltage-density
\t3\tonoise_n.xdut.xm1.nsg13_hv_nmos_idid\tvoltage-density
\t4\tonoise_n.xdut.xm1.nsg13_hv_nmos_flicker\tvoltage-density
\t5\tonoise_n.xdut.xr1.nr1\tvoltage-density
\t6\tonoise_n.xdut.xr1.nr1_body thermal noise\tvoltage-density
\t7\tonoise_spectrum\tvoltage-density
Values:
 0\t1e6
\t1e-8
\t3e-8
\t2.4e-8
\t1.8e-8
\t4e-8
\t4e-8
\t5e-8
 1\t2e6
\t1e-8
\t3e-8
\t3e-8
\t0
\t4e-8
\t4e-8
\t5e-8
"""


def test_reads_names_with_spaces(tmp_path):
    path = tmp_path / "sources.raw"
    path.write_text(RAW)
    vectors = read_raw(path)
    assert "onoise_n.xdut.xr1.nr1_body thermal noise" in vectors
    assert vectors["frequency"][1] == 2e6


def test_device_totals_are_the_prefixes(tmp_path):
    path = tmp_path / "sources.raw"
    path.write_text(RAW)
    totals = device_totals(read_raw(path))
    assert sorted(totals) == ["n.xdut.xm1.nsg13_hv_nmos", "n.xdut.xr1.nr1"]
    squares = sum(value ** 2 for value in totals.values())
    assert np.allclose(np.sqrt(squares), read_raw(path)["onoise_spectrum"])


def test_count_mismatch_fails(tmp_path):
    path = tmp_path / "sources.raw"
    path.write_text(RAW.replace("No. Variables: 8", "No. Variables: 9"))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_short_values_fail(tmp_path):
    path = tmp_path / "sources.raw"
    path.write_text(RAW.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_stimulus_takes_the_rows_sweep():
    from rumba.noise_table import stimulus
    deck = stimulus()
    assert "vdiff   vd   0 dc 0 ac 1" in deck
    assert "\nnoise v(outp, outn) vdiff lin 111 1meg 12meg 1\n" in deck
    assert deck.count(".control") == 1
