* bw.sp   Rumba-Gain -3 dB bandwidth, every code
* ------------------------------------------------------------------------------
* The -3 dB figures are taken at 2 pF per output. The passband droop and peak
* are also taken at 1 pF, because a lighter load deepens the droop. It does not
* raise the peak.

.include fixture.inc
.include code.inc

vinp    sinp 0 dc 0.9 ac 0.5
vinn    sinn 0 dc 0.9 ac -0.5
ven     en   0 {vdd}

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7 8 9
  alterparam code=$k
  reset
  ac dec 40 100k 2g
  let gain{$k} = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata bw{$k}.txt gain{$k}
end

* 1 pF per output
foreach k 0 1 2 3 4 5 6 7 8 9
  alterparam code=$k
  reset
  alter cloadp = 1e-12
  alter cloadn = 1e-12
  ac dec 40 100k 2g
  let gain{$k} = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata bwl{$k}.txt gain{$k}
end
.endc

.end
