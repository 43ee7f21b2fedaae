* model_ac.sp   Rumba-Gain complex response at every code, model fit
* ------------------------------------------------------------------------------
* Run by rumba.model on the transistors and on the fitted model alike.

vinp    sinp 0 dc 0.9 ac 0.5
vinn    sinn 0 dc 0.9 ac -0.5
ven     en   0 {vdd}

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vdd)
echo "idd_a = $&idd"
foreach k 0 1 2 3 4 5 6 7 8 9
  alterparam code=$k
  reset
  ac dec 40 100k 2g
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let re{$k} = real(response)
  let im{$k} = imag(response)
  wrdata ac{$k}.txt re{$k} im{$k}
end
.endc
