* model_wake.sp   Rumba-Gain wake-up from power-down, model fit
* ------------------------------------------------------------------------------
* en low from the start for 1 us with the tone applied, then high. The ac run
* at the power-down operating point gives the floating outputs' leakage.

vinp    sinp 0 sin(0.9  0.25 5meg)
vinn    sinn 0 sin(0.9 -0.25 5meg)
ven     en   0 pwl(0 0 1u 0 1.002u {vdd})
itest   0 outp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* output leakage while off, 1 A into outp
op
alter @itest[acmag] = 1
ac lin 4 1 4
alter @itest[acmag] = 0
let yre = real(1 / v(outp))
let yim = imag(1 / v(outp))
wrdata leak.txt yre yim

tran 0.5n 2.6u 0 0.5n
linearize v(en) v(outp) v(outn)
wrdata wake.txt v(en) v(outp) v(outn)
.endc
