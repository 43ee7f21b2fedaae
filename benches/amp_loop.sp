* amp_loop: current amplifier DC point, loop gains and rail release
* ==============================================================================
* amp_loop.sp   loop testbench of the current amplifier
* ==============================================================================

.include spice/amp.spice

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en      0       {vdd}
vcmi    vcmi    0       0.9
vocmt   vocmt   0       {vdd/2}
rvocm   vocmt   vocm    1k
iamp    vdd     ibamp   50u
icmfb   vdd     ibcmfb  50u

* Buffer stand-ins sit at the S level of a bench replica of M1 at 0.6 mA,
* so no DC current flows in the input resistors at any corner.
irep    0       rep     0.6m
xrep    0       vcmi    rep     rep     sg13_hv_pmos w=240u l=0.6u ng=24
ebufp   ap      0       rep     0       1
ebufn   an      0       rep     0       1

* ------------------------------------------------------------------------------
* Gain network and loads, 0 dB code
* ------------------------------------------------------------------------------
rinp    ap      sp      4k
rinn    an      sn      4k
rfp     fbn     sp      4k
rfn     fbp     sn      4k
cswp    sp      0       1p
cswn    sn      0       1p
cloadp  outp    0       2p
cloadn  outn    0       2p

* ------------------------------------------------------------------------------
* Loop breaks, zero at DC
* ------------------------------------------------------------------------------
* differential loop, between the outputs and Rf
vbrp    fbp       outp      dc 0 ac 0
vbrn    fbn       outn      dc 0 ac 0
ibrp    0         outp      dc 0 ac 0
ibrn    0         outn      dc 0 ac 0
* common-mode loops, between cmfb and curamp
vbro    vco_amp   vco_cmfb  dc 0 ac 0
ibro    0         vco_cmfb  dc 0 ac 0
vbrz    vcz_amp   vcz_cmfb  dc 0 ac 0
ibrz    0         vcz_cmfb  dc 0 ac 0
* The input-stage loop runs inside curamp through the gate resistor RGP. A
* pair of currents into both of its ends is the Norton form of a series break.
igd     0         xamp.xcur.xdp  dc 0 ac 0
igg     0         xamp.xcur.xgp  dc 0 ac 0

* ------------------------------------------------------------------------------
* Rail forcing: high from 1 to 2 us, low from 4 to 5 us
* ------------------------------------------------------------------------------
vhigh   high    0       {vdd - 0.1}
vlow    low     0       0.1
vfh     fh      0       pwl(0 0 1u 0 1.01u 1 2u 1 2.01u 0)
vfl     fl      0       pwl(0 0 4u 0 4.01u 1 5u 1 5.01u 0)
shp     outp    high    fh 0 force
shn     outn    high    fh 0 force
slp     outp    low     fl 0 force
sln     outn    low     fl 0 force
.model force sw vt=0.5 vh=0 ron=10 roff=1e12

xamp sp sn outp outn vcmi vocm en ibamp ibcmfb vdd 0 vco_amp vco_cmfb vcz_amp vcz_cmfb amp_core

.control
save v(sp) v(outp) v(outn) v(vocm) v(xamp.zp) v(xamp.zn) i(vdd)
save v(fbp) v(fbn) i(vbrp) i(vbrn) v(xamp.xcur.xdp) v(xamp.xcur.xgp)
save v(vco_amp) v(vco_cmfb) i(vbro) v(vcz_amp) v(vcz_cmfb) i(vbrz)

* loop gain from a voltage and a current injection at one break
define gft(tv, ti) (tv*ti - 1)/(tv + ti + 2)

* ------------------------------------------------------------------------------
* DC point, supply current and rail release
* ------------------------------------------------------------------------------
tran 1n 7u
let ocm = (v(outp) + v(outn))/2 - v(vocm)
let zcm = (v(xamp.zp) + v(xamp.zn))/2
meas tran vs_dc avg v(sp) from=0.5u to=1u
meas tran idd avg i(vdd) from=0.5u to=1u
meas tran ocm_avg avg ocm from=0.5u to=1u
meas tran vzcm avg zcm from=0.5u to=1u
let i_amp_ma = -idd*1e3
let vocm_err_mv = ocm_avg*1e3
print vs_dc i_amp_ma vocm_err_mv vzcm

let devp = abs(v(outp) - v(vocm))
let devn = abs(v(outn) - v(vocm))
meas tran after_high_p find devp at=4u
meas tran after_high_n find devn at=4u
meas tran after_low_p find devp at=7u
meas tran after_low_n find devn at=7u
let latch_recovered = 1
if after_high_p gt 0.02
  let latch_recovered = 0
end
if after_high_n gt 0.02
  let latch_recovered = 0
end
if after_low_p gt 0.02
  let latch_recovered = 0
end
if after_low_n gt 0.02
  let latch_recovered = 0
end
print latch_recovered

* ------------------------------------------------------------------------------
* Differential loop, 0 dB code
* ------------------------------------------------------------------------------
alter @vbrp[acmag] = 1
alter @vbrn[acmag] = 1
alter @vbrn[acphase] = 180
ac dec 20 100 5e9
let vdm_back = v(outp) - v(outn)
let vdm_fwd = v(fbp) - v(fbn)
set first = $curplot
alter @vbrp[acmag] = 0
alter @vbrn[acmag] = 0
alter @ibrp[acmag] = 1
alter @ibrn[acmag] = 1
alter @ibrn[acphase] = 180
ac dec 20 100 5e9
alter @ibrp[acmag] = 0
alter @ibrn[acmag] = 0
let iload = i(vbrn) - i(vbrp)
let t = gft(-{$first}.vdm_back/{$first}.vdm_fwd, (2 - iload)/iload)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac t0_dm find tmag at=100
meas ac fc_dm0 when tmag=1 fall=1
meas ac ph_dm0 find tph when tmag=1 fall=1
let t0_db = db(t0_dm)
let fc_mhz = fc_dm0/1e6
let pm_dm0 = 180 + ph_dm0
print t0_db fc_mhz
set dm0 = $curplot

* ------------------------------------------------------------------------------
* Input-stage loop, 0 dB code
* ------------------------------------------------------------------------------
* Unit currents into each end of RGP give the two-node impedance matrix. The
* resistor follows from it, because RGP is the only element between its ends.
alter @igd[acmag] = 1
ac dec 20 1e4 5e9
let zdd = v(xamp.xcur.xdp)
let zgd = v(xamp.xcur.xgp)
set first = $curplot
alter @igd[acmag] = 0
alter @igg[acmag] = 1
ac dec 20 1e4 5e9
alter @igg[acmag] = 0
let zdg = v(xamp.xcur.xdp)
let zgg = v(xamp.xcur.xgp)
let zdd = {$first}.zdd
let zgd = {$first}.zgd
let yg = zgd/(zdd*zgg - zdg*zgd)
let vback = zdg - zdd
let iload = yg*(zdd - zgd)
let t = gft(-vback/(vback + 1/yg), (1 - iload)/iload)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_in0 when tmag=1 fall=1
meas ac ph_in0 find tph when tmag=1 fall=1
let pm_in0 = 180 + ph_in0
set in0 = $curplot

* ------------------------------------------------------------------------------
* Output common-mode loop
* ------------------------------------------------------------------------------
alter @vbro[acmag] = 1
ac dec 20 100 5e9
let vback = v(vco_cmfb)
let vfwd = v(vco_amp)
set first = $curplot
alter @vbro[acmag] = 0
alter @ibro[acmag] = 1
ac dec 20 100 5e9
alter @ibro[acmag] = 0
let iload = -i(vbro)
let t = gft(-{$first}.vback/{$first}.vfwd, (1 - iload)/iload)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_cm when tmag=1 fall=1
meas ac ph_cm find tph when tmag=1 fall=1
let pm_cm_deg = 180 + ph_cm
print pm_cm_deg

* ------------------------------------------------------------------------------
* Z common-mode loop
* ------------------------------------------------------------------------------
alter @vbrz[acmag] = 1
ac dec 20 100 5e9
let vback = v(vcz_cmfb)
let vfwd = v(vcz_amp)
set first = $curplot
alter @vbrz[acmag] = 0
alter @ibrz[acmag] = 1
ac dec 20 100 5e9
alter @ibrz[acmag] = 0
let iload = -i(vbrz)
let t = gft(-{$first}.vback/{$first}.vfwd, (1 - iload)/iload)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_zcm when tmag=1 fall=1
meas ac ph_zcm find tph when tmag=1 fall=1
let pm_zcm_deg = 180 + ph_zcm
print pm_zcm_deg

* ------------------------------------------------------------------------------
* 18 dB code: differential and input-stage loops again
* ------------------------------------------------------------------------------
alter rinp = 504
alter rinn = 504
alter @vbrp[acmag] = 1
alter @vbrn[acmag] = 1
ac dec 20 100 5e9
let vdm_back = v(outp) - v(outn)
let vdm_fwd = v(fbp) - v(fbn)
set first = $curplot
alter @vbrp[acmag] = 0
alter @vbrn[acmag] = 0
alter @ibrp[acmag] = 1
alter @ibrn[acmag] = 1
ac dec 20 100 5e9
alter @ibrp[acmag] = 0
alter @ibrn[acmag] = 0
let iload = i(vbrn) - i(vbrp)
let t = gft(-{$first}.vdm_back/{$first}.vdm_fwd, (2 - iload)/iload)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_dm18 when tmag=1 fall=1
meas ac ph_dm18 find tph when tmag=1 fall=1
let pm_dm18 = 180 + ph_dm18
set dm18 = $curplot

alter @igd[acmag] = 1
ac dec 20 1e4 5e9
let zdd = v(xamp.xcur.xdp)
let zgd = v(xamp.xcur.xgp)
set first = $curplot
alter @igd[acmag] = 0
alter @igg[acmag] = 1
ac dec 20 1e4 5e9
alter @igg[acmag] = 0
let zdg = v(xamp.xcur.xdp)
let zgg = v(xamp.xcur.xgp)
let zdd = {$first}.zdd
let zgd = {$first}.zgd
let yg = zgd/(zdd*zgg - zdg*zgd)
let vback = zdg - zdd
let iload = yg*(zdd - zgd)
let t = gft(-vback/(vback + 1/yg), (1 - iload)/iload)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_in18 when tmag=1 fall=1
meas ac ph_in18 find tph when tmag=1 fall=1
let pm_in18 = 180 + ph_in18

* ------------------------------------------------------------------------------
* Worst of the two codes
* ------------------------------------------------------------------------------
let pm_dm_deg = {$dm0}.pm_dm0
let pm_dm18 = {$dm18}.pm_dm18
if pm_dm18 lt pm_dm_deg
  let pm_dm_deg = pm_dm18
end
let pm_input_deg = {$in0}.pm_in0
if pm_in18 lt pm_input_deg
  let pm_input_deg = pm_in18
end
print pm_dm_deg pm_input_deg
.endc

.end
