* model_thd.sp   Rumba-Gain 5 MHz tone at 2 Vpp output, 0 and 18 dB, model fit
* ------------------------------------------------------------------------------
* 8 settling periods, then 5 recorded on a fixed 0.25 ns step

.param peak = {0.5 / pow(10, code / 10)}
vinp    sinp 0 sin(0.9 {peak} 5meg)
vinn    sinn 0 sin(0.9 {-peak} 5meg)
ven     en   0 {vdd}

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-16 method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
alterparam code=0
reset
tran 0.25n 2.6u 1.6u 0.25n
linearize v(outp) v(outn)
wrdata thd0.txt v(outp) v(outn)
alterparam code=9
reset
tran 0.25n 2.6u 1.6u 0.25n
linearize v(outp) v(outn)
wrdata thd9.txt v(outp) v(outn)
.endc
