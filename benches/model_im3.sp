* model_im3.sp   Rumba-Gain two-tone intermodulation at 2 Vpp output, model
* ------------------------------------------------------------------------------
* Tones at tone_mhz and 1 MHz above, each 1 Vpp differential at the output.
* Integer-MHz tones in a 2 us record fall on bins, so no window is used.

.param tone_mhz = 2
.param peak     = {0.25 / pow(10, code / 10)}
vinp1   sinp mid_p sin(0    {peak}  {tone_mhz * 1e6})
vinp2   mid_p 0    sin(0.9  {peak}  {(tone_mhz + 1) * 1e6})
vinn1   sinn mid_n sin(0    {-peak} {tone_mhz * 1e6})
vinn2   mid_n 0    sin(0.9  {-peak} {(tone_mhz + 1) * 1e6})
ven     en   0 {vdd}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-17 method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
foreach gain_code 0 9
  foreach mhz 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38 40
    alterparam code=$gain_code
    alterparam tone_mhz=$mhz
    reset
    tran 0.25n 3u 1u 0.25n
    linearize v(outp) v(outn)
    wrdata im3_{$gain_code}_{$mhz}.txt v(outp) v(outn)
    destroy all
  end
end
.endc
