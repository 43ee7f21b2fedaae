* buffer: inbuf output level, supply, Zout, gain, loop margins, trough margin
* ==============================================================================
* buffer.sp   testbench of the inbuf follower pair
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and inputs
* ------------------------------------------------------------------------------
vdd  vdd  0  {vdd}
ven  en   0  {vdd}

* The bias line comes from the bias cell, so it follows the corner as in the
* macro. The other two lines end in their mirror diodes.
xbias en   ib   iamp icmfb vdd 0 bias
xdamp iamp iamp 0 0 sg13_hv_nmos w=3u l=3u ng=1
xdcm  icmfb icmfb 0 0 sg13_hv_nmos w=4u l=1u ng=1

vcm  cm    0    0.9
vip  inp0  cm   dc 0 ac 0.5     sin(0 0.5 5meg)
vin  cm    inn0 dc 0 ac 0.5     sin(0 0.5 5meg)
rsp  inp0  inp  50
rsn  inn0  inn  50

x1 inp inn ap an vcmi en ib vdd 0 inbuf

* ------------------------------------------------------------------------------
* Gain network loads
* ------------------------------------------------------------------------------
* R0 and nine arms per side. Each rs element stands for an arm switch: 1e12 at
* the 0 dB code, where the arm hangs on its off capacitance, and 1m at the
* 18 dB code, where the arms join the virtual ground. The virtual ground is held
* at the output's own DC level by a large capacitor.
vlp ap lp 0
r0p lp vgp 4k
cgp vgp 0 1u
r1p lp a1p 15448
c1p a1p 0 0.100p
rs1p a1p vgp 1e12
r2p lp a2p 12271
c2p a2p 0 0.110p
rs2p a2p vgp 1e12
r3p lp a3p 9747
c3p a3p 0 0.122p
rs3p a3p vgp 1e12
r4p lp a4p 7743
c4p a4p 0 0.137p
rs4p a4p vgp 1e12
r5p lp a5p 6150
c5p a5p 0 0.157p
rs5p a5p vgp 1e12
r6p lp a6p 4885
c6p a6p 0 0.181p
rs6p a6p vgp 1e12
r7p lp a7p 3880
c7p a7p 0 0.212p
rs7p a7p vgp 1e12
r8p lp a8p 3082
c8p a8p 0 0.251p
rs8p a8p vgp 1e12
r9p lp a9p 2448
c9p a9p 0 0.300p
rs9p a9p vgp 1e12

vln an ln 0
r0n ln vgn 4k
cgn vgn 0 1u
r1n ln a1n 15448
c1n a1n 0 0.100p
rs1n a1n vgn 1e12
r2n ln a2n 12271
c2n a2n 0 0.110p
rs2n a2n vgn 1e12
r3n ln a3n 9747
c3n a3n 0 0.122p
rs3n a3n vgn 1e12
r4n ln a4n 7743
c4n a4n 0 0.137p
rs4n a4n vgn 1e12
r5n ln a5n 6150
c5n a5n 0 0.157p
rs5n a5n vgn 1e12
r6n ln a6n 4885
c6n a6n 0 0.181p
rs6n a6n vgn 1e12
r7n ln a7n 3880
c7n a7n 0 0.212p
rs7n a7n vgn 1e12
r8n ln a8n 3082
c8n a8n 0 0.251p
rs8n a8n vgn 1e12
r9n ln a9n 2448
c9n a9n 0 0.300p
rs9n a9n vgn 1e12

* ------------------------------------------------------------------------------
* Test sources
* ------------------------------------------------------------------------------
* izp drives the output for Zout. For the loop gain, iv and ic inject across
* and into the level shift RGP with CLP on the p side. A current across an
* impedance acts as a voltage in series with it, so the two runs give
* Middlebrook's voltage and current injections with no source inside the cell.
* xrg and xcb copy RGP and CLP at the same DC bias and give the impedance that
* the arithmetic needs. The copy draws no mismatch of its own, so the loop gain
* is valid only for runs without mismatch samples.
izp  0          ap          dc 0 ac 0
iv   x1.drain_p x1.shunt_p  dc 0 ac 0
ic   0          x1.drain_p  dc 0 ac 0
xrg  rg1 rg2 0 rppd w=0.5e-6 l=12e-6 m=1 b=0
xcb  rg1 rg2 cap_cmim w=31.6e-6 l=31.6e-6 m=1
vrg  rg2 0   0.75
ils  rg1 0   0
irg  0   rg1 dc 0 ac 0

* ------------------------------------------------------------------------------
* Device copies
* ------------------------------------------------------------------------------
* The level shift current and the follower saturation margins are read from
* kit devices of the same size, each terminal held by a VCVS at the voltage of
* the original's, because the devices of an extracted inbuf are renumbered.
* Like xrg and xcb, the copies draw no mismatch of their own.
elpd lpd 0 x1.shunt_p 0 1
elpg lpg 0 x1.vbp     0 1
elps lps 0 vdd        0 1
xlp  lpd lpg lps lps sg13_hv_pmos w=2.9u l=0.5u ng=1

efpd fpd 0 x1.drain_p 0 1
efpg fpg 0 inp        0 1
efps fps 0 ap         0 1
xfp  fpd fpg fps fps sg13_hv_pmos w=240u l=0.6u ng=24

efnd fnd 0 x1.drain_n 0 1
efng fng 0 inn        0 1
efns fns 0 an         0 1
xfn  fnd fng fns fns sg13_hv_pmos w=240u l=0.6u ng=24

.control
set num_threads=1

* operating point
op
let vap_dc = v(ap)
let vshunt = v(x1.shunt_p)
let ishift = @n.xlp.nsg13_hv_pmos[ids]
alter vrg dc = $&vshunt
alter ils dc = $&ishift
print vap_dc

* supply current and trough margin, 0 dB load, 0.4 to 1.4 V at the inputs
save v(ap) v(an) i(vdd) @n.xfp.nsg13_hv_pmos[vds] @n.xfp.nsg13_hv_pmos[vdss] @n.xfn.nsg13_hv_pmos[vds] @n.xfn.nsg13_hv_pmos[vdss]
tran 1n 1.4u 0 1n
let margin_p = @n.xfp.nsg13_hv_pmos[vds] - @n.xfp.nsg13_hv_pmos[vdss]
let margin_n = @n.xfn.nsg13_hv_pmos[vds] - @n.xfn.nsg13_hv_pmos[vdss]
meas tran trough_p min margin_p from=0.6u to=1.4u
meas tran trough_n min margin_n from=0.6u to=1.4u
meas tran idd_avg avg i(vdd) from=0.6u to=1.4u
let trough_margin_v = min(trough_p, trough_n)
let i_block_ma = -idd_avg*1e3
print i_block_ma trough_margin_v

* follower gain at 1 MHz, 0 dB load, then 18 dB load
save all
ac lin 1 1meg 1meg
let gain_err_db = abs(db(v(ap)/v(inp)))
print gain_err_db
foreach k 1 2 3 4 5 6 7 8 9
  alter rs{$k}p = 1m
  alter rs{$k}n = 1m
end
ac lin 1 1meg 1meg
let gain_err_18db_db = abs(db(v(ap)/v(inp)))
print gain_err_18db_db

* output impedance, 18 dB load taken out
alter vip acmag=0
alter vin acmag=0
alter izp acmag=1
ac dec 10 100k 1g
let zout = mag(v(ap)/(1 - i(vlp)))
meas ac zout_1m_ohm find zout at=1meg
meas ac zout_100m_ohm find zout at=100meg
alter izp acmag=0

* loop gain at the shunt gate, 18 dB load then 0 dB load
foreach code 18 0
  alter irg acmag=1
  ac dec 20 1meg 100g
  set zplot = $curplot
  let zg = v(rg1)
  alter irg acmag=0
  alter iv acmag=1
  ac dec 20 1meg 100g
  set vplot = $curplot
  let vd = v(x1.drain_p)
  alter iv acmag=0
  alter ic acmag=1
  ac dec 20 1meg 100g
  alter ic acmag=0
  let zg = {$zplot}.zg
  let vd1 = {$vplot}.vd
  let tv = -vd1/(vd1 + zg)
  let igate = (v(x1.drain_p) - v(x1.shunt_p))/zg
  let ti = (1 - igate)/igate
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_ph = cph(loop)*180/pi
  meas ac fc_{$code} when loop_mag=1
  meas ac ph_{$code} find loop_ph at=fc_{$code}
  let pm_{$code}db_deg = 180 + ph_{$code}
  let fc_{$code}db_mhz = fc_{$code}/1e6
  print pm_{$code}db_deg fc_{$code}db_mhz
  foreach k 1 2 3 4 5 6 7 8 9
    alter rs{$k}p = 1e12
    alter rs{$k}n = 1e12
  end
end
.endc

.end
