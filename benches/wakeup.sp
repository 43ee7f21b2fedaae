* wakeup.sp   Rumba-Gain wake-up from power-down
* ------------------------------------------------------------------------------
* The transient starts from the power-down operating point, the state after a
* long power-down, with the tone and vocm applied. en rises at 0.5 us. Codes
* 0 and 9, with 1 Vpp differential output at each.

.include fixture.inc
.include code.inc

.param tone = {0.25 * pow(10, -code / 10)}
vinp    sinp 0 sin(0.9 {tone} 5meg)
vinn    sinn 0 sin(0.9 {-tone} 5meg)
ven     en   0 pwl(0 0 500n 0 502n {vdd})

.control
set wr_singlescale
set wr_vecnames
save en outp outn
foreach k 0 9
  alterparam code=$k
  reset
  tran 0.5n 2.9u 0 0.5n
  linearize v(en) v(outp) v(outn)
  wrdata wake{$k}.txt v(en) v(outp) v(outn)
end
.endc

.end
