* im3_anchor.sp   Rumba-Gain two-tone IM3 at 20 and 21 MHz, 0 dB code
* ------------------------------------------------------------------------------
* Run by rumba.records on the extracted core and on the fitted model alike,
* outside CI. Each tone is 1 Vpp differential at the output. Integer-MHz tones
* in a 2 us record on a fixed 0.25 ns step fall on bins, so no window is used.

.param tone_mhz = 20
.param peak     = {0.25 / pow(10, code / 10)}
vinp1   sinp mid_p sin(0    {peak}  {tone_mhz * 1e6})
vinp2   mid_p 0    sin(0.9  {peak}  {(tone_mhz + 1) * 1e6})
vinn1   sinn mid_n sin(0    {-peak} {tone_mhz * 1e6})
vinn2   mid_n 0    sin(0.9  {-peak} {(tone_mhz + 1) * 1e6})
ven     en   0 {vdd}

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-16 method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
save outp outn
alterparam code=0
reset
tran 0.25n 3u 1u 0.25n
linearize v(outp) v(outn)
wrdata anchor.txt v(outp) v(outn)
.endc
