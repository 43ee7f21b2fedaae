* curamp_zin: summing-node input impedance of the current amplifier
* ==============================================================================
* curamp_zin.sp   S-node impedance of curamp alone at 100 MHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en      0       {vdd}
vcmi    vcmi    0       0.9
iamp    vdd     ib      50u

* vco and vcz are held at their closed-loop levels at tt. The first stage does
* not depend on them, but with both common-mode loops open the Z nodes and the
* outputs can settle near a rail.
vvco    vco     0       {vdd - 1.2}
vvcz    vcz     0       {vdd - 1.4}

* ------------------------------------------------------------------------------
* Test currents into S, no DC
* ------------------------------------------------------------------------------
itestp  0       sp      dc 0 ac 1
itestn  0       sn      dc 0 ac 0

xdut sp sn outp outn vcmi zp zn vcz vco en ib vdd 0 curamp

.control
save v(sp) v(sn)

* ------------------------------------------------------------------------------
* Each side driven alone
* ------------------------------------------------------------------------------
ac lin 1 100e6 100e6
let zin_p = mag(v(sp))
set first = $curplot

alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac lin 1 100e6 100e6
let zin_n = mag(v(sn))

let zin_100m_ohm = {$first}.zin_p
if zin_n > zin_100m_ohm
  let zin_100m_ohm = zin_n
end
print zin_100m_ohm
.endc

.end
