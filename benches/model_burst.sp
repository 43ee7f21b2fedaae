* model_burst.sp   Rumba-Gain duty-cycled bursts with gain steps, model
* ------------------------------------------------------------------------------
* en high for 1.6 us of every 3.2 us (50 % duty). The code changes 0.4 us
* into each off time, and the input follows so that every burst gives a
* 5 MHz tone of 1 Vpp differential at the output.

* burst     1    2    3    4    5    6
* code      0    9    3    7    1    5
vcode   codev 0 pwl(0 0  2.4u 0  2.402u 9  5.6u 9  5.602u 3  8.8u 3  8.802u 7
+                   12u 7  12.002u 1  15.2u 1  15.202u 5)
ven     en    0 pwl(0 0  0.4u 0  0.402u {vdd}  2u {vdd}  2.002u 0
+                   3.6u 0  3.602u {vdd}  5.2u {vdd}  5.202u 0
+                   6.8u 0  6.802u {vdd}  8.4u {vdd}  8.402u 0
+                   10u 0  10.002u {vdd}  11.6u {vdd}  11.602u 0
+                   13.2u 0  13.202u {vdd}  14.8u {vdd}  14.802u 0
+                   16.4u 0  16.402u {vdd}  18u {vdd}  18.002u 0)

* thermometer pins from the code
bg0     g0 0 v = {vdd} * (v(codev) > 0.5 ? 1 : 0)
bg1     g1 0 v = {vdd} * (v(codev) > 1.5 ? 1 : 0)
bg2     g2 0 v = {vdd} * (v(codev) > 2.5 ? 1 : 0)
bg3     g3 0 v = {vdd} * (v(codev) > 3.5 ? 1 : 0)
bg4     g4 0 v = {vdd} * (v(codev) > 4.5 ? 1 : 0)
bg5     g5 0 v = {vdd} * (v(codev) > 5.5 ? 1 : 0)
bg6     g6 0 v = {vdd} * (v(codev) > 6.5 ? 1 : 0)
bg7     g7 0 v = {vdd} * (v(codev) > 7.5 ? 1 : 0)
bg8     g8 0 v = {vdd} * (v(codev) > 8.5 ? 1 : 0)

* 0.25 V peak per side at the output, whatever the code
binp    sinp 0 v = 0.9 + 0.25 / pow(10, v(codev) / 10) * sin(2 * pi * 5e6 * time)
binn    sinn 0 v = 0.9 - 0.25 / pow(10, v(codev) / 10) * sin(2 * pi * 5e6 * time)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 19.2u 0 0.5n
let idd = -i(vdd)
linearize v(en) v(outp) v(outn) v(codev) idd
wrdata burst.txt v(en) v(outp) v(outn) v(codev) idd
.endc
