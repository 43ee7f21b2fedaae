* model_noise.sp   Rumba-Gain input-referred noise at 0 and 18 dB, model fit
* ------------------------------------------------------------------------------

* Balanced drive from one source, so .noise can refer to it
vdiff   vd   0 dc 0 ac 1
einp    sinp cm vd 0  0.5
einn    sinn cm vd 0 -0.5
vcm     cm   0 dc 0.9
ven     en   0 {vdd}

.control
set wr_singlescale
set wr_vecnames
alterparam code=0
reset
noise v(outp, outn) vdiff dec 20 1k 20meg
setplot noise1
let density0 = inoise_spectrum
wrdata noise0.txt density0
alterparam code=9
reset
noise v(outp, outn) vdiff dec 20 1k 20meg
setplot noise3
let density9 = inoise_spectrum
wrdata noise9.txt density9
.endc
