* model_thd_sweep.sp   Rumba-Gain THD against frequency at 2 Vpp output, model
* ------------------------------------------------------------------------------
* Integer-MHz tones in a 2 us record fall on bins, so no window is used.

.param tone_mhz = 1
.param peak     = {0.5 / pow(10, code / 10)}
vinp    sinp 0 sin(0.9 {peak}  {tone_mhz * 1e6})
vinn    sinn 0 sin(0.9 {-peak} {tone_mhz * 1e6})
ven     en   0 {vdd}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-17 method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
foreach gain_code 0 9
  foreach mhz 1 2 3 4 5 6 8 10 12 14 16 18 20
    alterparam code=$gain_code
    alterparam tone_mhz=$mhz
    reset
    tran 0.1n 3u 1u 0.1n
    linearize v(outp) v(outn)
    wrdata thd_{$gain_code}_{$mhz}.txt v(outp) v(outn)
    destroy all
  end
end
.endc
