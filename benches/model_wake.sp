* model_wake.sp   Rumba-Gain wake-up from power-down, model fit
* ------------------------------------------------------------------------------
* en low from the start for 1 us with the tone applied, then high

vinp    sinp 0 sin(0.9  0.25 5meg)
vinn    sinn 0 sin(0.9 -0.25 5meg)
ven     en   0 pwl(0 0 1u 0 1.002u {vdd})

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 2.6u 0 0.5n
linearize v(en) v(outp) v(outn)
wrdata wake.txt v(en) v(outp) v(outn)
.endc
