.. ------------------------------------------------------------------------------
.. notes.rst   Rumba-Gain design notes and failures met
.. ------------------------------------------------------------------------------

=======================
Rumba-Gain design notes
=======================

1. Switch sizing
================

1.1 Rule
--------

Each arm of the gain network is an rppd string in series with an sg13_hv_pmos
switch at the summing node, gate at vss when on and n-well at vdd. For an arm at
on-fraction f = Ron/(Rpoly + Ron), driven with peak A against an ideal virtual
ground, the Volterra series of the reference design (C.-C. Hsu and J.-T. Wu,
"A Highly Linear 125-MHz CMOS Switched-Resistor Programmable-Gain Amplifier",
Section III and Appendix) gives the third harmonic of the arm current as

.. math::

   \mathrm{HD3} = \frac{A^2}{4} f^3 \left| k_3 - 2 k_2^2 (1 - f) \right|

with k2 = g2/g1 and k3 = g3/g1 from the expansion i = g1 v + g2 v^2 + g3 v^3
of the switch current in the voltage across it. At a fixed f the result does not
depend on the arm resistance, so one f serves every arm. The binding case is the
Rf arm at the 18 dB code, with 0.5 V peak and no input arm to cancel it. Its HD3
must be -80 dBc or lower at ff_hot and ff_cold.

1.2 Coefficients
----------------

The coefficients below come from a DC sweep of an 8 um by 0.45 um, 2-finger
sg13_hv_pmos with the drain at 1.8 V, the gate at 0 V and the well at vdd,
swept by 0.1 V either side and fitted with a sixth-order polynomial.

========= =========== =========== ============
Corner    Ron W       k2          k3
          (ohm um)    (1/V)       (1/V^2)
========= =========== =========== ============
tt        17238       0.972       -1.598
ff_hot    18001       0.934       -1.369
ff_cold   15322       1.070       -1.651
========= =========== =========== ============

The rule allows f up to 8.1 % at ff_hot, which needs an Rf switch of at least
60 um at L = 0.45 um (56 um at ff_cold). The fast-corner rppd is 9 % lower
while Ron at ff_hot is 4 % higher than at tt, so f at ff_hot is 1.13 times its
value at tt.

The first cut took 62 um, sized for the summing node at 1.8 V. The amplifier
holds the summing node at the level of a replica of the buffer's level shift,
and at ff_hot that is about 1.75 V, because the bias current there is 1.4 times
its typical value. The switch-arm testbench, with its summing-node level set by
a replica of M1 that follows the bias generator, read -76.7 dBc at ff_hot. The
Rf switch was widened to 80 um and every segment switch in proportion, which
gives -82.5 dBc at ff_hot (both switch_arm runs on the schematic). f is then 5.5 % at tt, and the switch gate width on
each summing node is 715 um in total.

1.3 Rf switch DC current
------------------------

Only the Rf switch carries DC current, (vocm - VS)/Rf. An operating point of the
whole macro (schematic) gives -94 uA and 20 mV across the switch at ss_cold,
-41 uA and 11 mV at tt, and +9 uA and 3 mV at ff_hot. The gain error that this
leaves is inside the figures of the gain row.

2. Failures met and their fixes
===============================

The figures in this section come from signoff sim runs of the named
testbenches on the schematic netlists, made while the design was built and
before the sign-off run on commit 25086b6.

2.1 Input buffer bias stuck after power-down
--------------------------------------------

The function testbench at tt read a 52.7 dB gain error. After en rose, the
inbuf bias line sat at vdd and the buffer outputs at 1.10 V. The mirror that
feeds the buffer's PMOS bias diode had a cascode gated by vbc, and vbc was
derived from that same PMOS diode, so the block had a stable state with no
current. The cascode of the feed mirror was removed, so the PMOS diode is fed
whenever the bias line carries current. The buffer block current rose from
2.56 mA to 3.07 mA at tt as a result.

2.2 Operating point lost in mismatch samples
--------------------------------------------

With mismatch, the operating point of the gain testbench failed in several of
ten samples with singular-matrix warnings on the inner nodes of the long rppd
strings. ngspice then fell back to a transient operating point, which once left
the macro in a wrong state (-48 dB at code 5) and once stopped with "timestep
too small". A 1 Tohm resistor from every node to ground (rshunt=1e12) removed
every warning and every fallback. It adds at most 3.6 pA for each node, far
below the power-down limit. The pivot options pivrel and pivtol were tried
first and cured only some samples.

2.3 Input-referred noise at ss_hot
----------------------------------

The noise row read 15.05 nV/rtHz at ss_hot against 15. A breakdown of the
.noise run showed the X-node sinks at 22 % of the noise power, ahead of the S
sources (14 %) and the buffer sinks (10 %). The X sinks and the devices that
mirror the same bias line were lengthened from 2 um to 3 um, which raises their
overdrive to about 1 V and lowers their gm and flicker noise. The row now reads
14.6 nV/rtHz at ss_hot.

2.4 Common-mode loop breaks bridged
-----------------------------------

With the common-mode Miller capacitors first placed in cmfb, a break at vco or
vcz had a path around it, and the measured open loop showed a right-half-plane
pole. The capacitors were moved into curamp, on the far side of the break.

2.5 Buffer output impedance at 100 MHz
--------------------------------------

At 1.0 mA per side the buffer output impedance at 100 MHz was 10.5 to 11.5 ohm
at tt, over the plan's 10 ohm. The impedance there is set by the capacitance at
the follower drain over the product of the follower and shunt transconductances,
and the follower is fixed as the replica of M1. More shunt current meets it at
tt and the cold corners, but at 85 C it stays at 10.4 to 10.8 ohm, and more
current raises the shunt gate and costs trough margin at ff_hot. The row is on
the pending list. The gain, bandwidth and THD rows are met at every corner.

The impedance rises as an inductance of about 19 nH from 10 MHz at ss_hot, so
it is the drain capacitance over the two transconductances above the local
loop's dominant pole. Three changes to the local loop were tried at ss_hot on
copies of the buffer testbench's run folder (schematic, on the buffer
testbench of commit 554a798), against 11.92 ohm.

The trough margin is the follower's at the 0.4 V input trough, taken at ss_hot
in the same runs.

============================================= ============ ============
Change                                        Zout 100 MHz Trough margin
============================================= ============ ============
none                                          11.92 ohm    0.258 V
MSP widened from 100 um to 160 um             12.79 ohm    0.320 V
MSP narrowed to 70 um                         11.86 ohm    0.200 V
MSP in 20 fingers, sink cascode 120 to 100 um 11.41 ohm    0.268 V
============================================= ============ ============

The shunt device's gate is most of the drain capacitance, so widening it
loses. Narrowing it raises its gate and cuts the trough margin, to 0.208 V at
ff_hot with 70 um, against the 0.25 V that the buffer_trough_margin row needs
there. A lighter snubber (100 ohm, 2 pF) gave 11.85 ohm and
cost 11 deg of local-loop margin. None reaches 10 ohm, and the row stays on
the pending list with its best figure.

2.6 Testbench supply current
----------------------------

The first power-down run read 825 uA. The testbench's vocm divider hung on the
macro's supply. vocm now comes from its own reference source through 1 kohm.

2.7 Power-down current through a held output
---------------------------------------------

An output held at vocm in power-down drove current through Rf, the always-on
switches MF and M0, the summing node and M1 into the pull-down of the M3 gate,
because vcmi floated towards 0 V and MF and M0 had their gates tied to vss.
The review's operating point gave 70 uA per side at tt. MF and M0 now take
their gate from an inverter on en inside srn, and a 1 um PMOS holds vcmi at
vdd while en is low, which keeps M1 off. The pdown_held testbench (outputs at
vdd/2 through 1 kohm, inputs at 0.9 V, every arm on) reads 5.5 nA at tt and
21 nA at ff_hot (signoff sim and the sign-off run on the schematic).

2.8 Buffer testbench at the real bias
-------------------------------------

The buffer testbench fed inbuf a fixed 50 uA. It now takes the line from the
bias cell, which carries 37 uA at ss_cold and 66 uA at ff_hot. At ff_hot the
follower-sink cascode MCP then sat 14 mV below saturation at DC, and the
follower gain error with the 18 dB load was 0.027 dB (signoff sim, schematic).
The sink stack has only about 0.67 V between the follower drain and ground at
ff_hot, and vbc moved the cascode source from 0.17 V at ss_cold to 0.36 V at
ff_hot, because the constant-gm current doubles over that range. Widening the
cascode alone lowered its Vdsat but added drain capacitance at the follower
drain, which raised the output impedance at 100 MHz from 8.1 to 11.3 ohm at tt
(300 um cascode). The sinks and their reference were instead halved in current
density (MKP 940 um, MIB and MNB 80 um), so that their Vdsat leaves room for a
120 um cascode, with vbc from a 2 um diode. The gain trim resistor was cut from
64 um to 60 um, which centres the 0 dB and 18 dB load errors. The buffer rows
now read at most 0.017 dB of gain error with either load at every corner and
crossing. The output impedance at 100 MHz is 8.6 ohm at ff_hot and 11.9 ohm at
ss_hot, which stays on the pending list (buffer testbench through
python3 -m rumba.crossing, schematic).

2.9 Saturation margin over the signal cycle
-------------------------------------------

make headroom runs the whole macro at a 2 Vpp, 5 MHz output at codes 0 and 9,
takes Vds - Vdsat of every device in the signal path and the bias lines over
the last cycle (PSP's vsat), and prints the worst device at each corner and
crossing. The switches, enable inverters, power-down pulls and the start-up
branch are left out, because they are meant to leave saturation. The first run
found the failures of the review and two more: the Z-node cascode at 30 mV
(ff at 85 C and 3.0 V) and the buffer sink cascode at -54 mV (ff_hot). The
fixes were as follows.

- The curamp vcp bias device MB7 sat on the ib line, whose overdrive is about
  0.9 V at ss with bcs resistors, because the X sinks need it for noise. MB7
  is now a copy of MB4 on vbt (4 um by 1 um), and MB6 was widened from 2 um to
  2.5 um for the Z cascode.
- The cmfb tails had the overdrive of the ib diode. MB0 and MB1 were doubled
  in width with MOT and MZT, so every tail runs at half the density, and the
  output CM pair was widened from 2 um to 4 um. Widening the pair alone to
  8 um cost 19 deg of output CM loop margin at ff_cold (49.5 deg, loop
  testbench), so the tails carry the fix.
- The inbuf sink stack as Section 2.8 describes.

The worst margin is now 53 mV (inbuf trim mirror MOP, ss_cold, code 0), and
every corner and crossing is at 53 mV or more (make headroom, schematic).

2.10 Extracted gain network too slow, and a probe node lost
-----------------------------------------------------------

With srn simulated from Magic's extraction in both sides of the macro, a whole
sign-off run took 75 minutes on the 8-core machine, with one or two other
ngspice runs beside it for part of the time (signoff run of a temporary
configuration on commit 76cf5ea: the committed rows plus srn extracted). Each
THD transient took 10 to 15 minutes against about 2.7 CPU minutes on the
schematic (signoff sim of thd_0db on 76cf5ea, six runs), and
each wake-up transient over 20. Magic's netlist has every switch finger as its
own transistor (196 against 31), the 173 dummy units as rppd devices with both
ends on one net, and 3555 coupling capacitors, 3430 of them under 1 fF. One
THD deck at tt, run again on copies of its run folder, took 8.4 CPU minutes
with the fingers merged and the dummies left out, 5.4 with the small coupling
moved to ground and 3.0 with both, against about 10 minutes of wall time for
Magic's netlist in the sign-off run. THD was -72.05 dBc with Magic's netlist
and -72.02 dBc with both changes. KLU made the enable-and-codes transient
twice as fast but the THD transient no faster, and it breaks .noise, so it is
not used.

Fix: `make reduced` writes the netlist that the macro simulates from Magic's
extraction (rumba/reduce.py, with pytest tests): dummies left out, the fingers
of each switch merged into one device with their areas and perimeters summed,
and coupling capacitors under 1 fF moved to ground at both ends. The larger
coupling capacitors (125) and all capacitance to the supplies stay as Magic
wrote them. srn's own configuration still signs off on Magic's netlist. The
comparison of the two over the macro rows is in Section 5.

The same run found the loop testbench without a value at every corner: it
injects its test current one Rf unit from o, at the schematic's node rf[1],
which had no name in the layout. The srn script now labels that node rf[1].

The srn schematic fault (R0 with 12 units instead of 13) no longer moves a
macro row, because the macro simulates the drawn array. It stays listed as a
fault that the macro does not catch, and srn's own configuration catches it
by LVS. A new circuit fault in the level above (the n-side code bus in
reverse bit order) guards the gain row.

2.11 Input coupled into S through the off arms
----------------------------------------------

In the first drawn srn the switch fingers interleaved s and the switch-node
straps on Metal2, and the mid1 to mid9 straps coupled 77 fF in all to s
(2.9 fF for mid1 to 18.1 fF for mid9, reduced netlist). At code 0 every
segment is off, so the input reached S through each segment and its mid node
outside the loop. The loop testbench, which runs the closed loop beside
G T/(1 + T) in the same deck, read an excess of 1.60 dB up to 150 MHz at tt,
code 0 (signoff sim of loop on commit 192cb5a, extracted core).

Each switch now takes its s vias in the lower quarter of every finger and its
mid vias in the upper quarter, a vss Metal1 line runs over every gate between
them, and the R0 and Rf tracks sit behind vss shield tracks in both channels,
with a vss track between a and o. The mid straps now couple 4.5 fF in all to
s in Magic's netlist, and only mid9 (1.0 fF) stays a coupling capacitor in the
reduced netlist. The capacitance at s rose from 160.8 fF to 192.9 fF, most of
it now to vss, and the noise row moved from 14.233 to 14.234 nV/rtHz at
ss_hot (signoff sim of noise). Every dummy unit, the 15 inside the array too,
is now tied to vss.

The excess then read 0.36 dB at code 0 and 0.23 dB at code 9 from the inputs
(signoff sim of loop at tt on commit f9e43b4). Most of what is left is the
input buffer's own response, which peaks +0.27 dB at 137 MHz under the drawn
network's load, and grounding every remaining srn coupling in a scratch copy
of the netlist moved the excess by only 0.03 dB. The buffer is in series
ahead of the network, and its peaking is part of the closed-loop peak that the
bw testbench reads, so the cl_excess row divides the buffer's measured
response out: 0.088 dB at code 0 and 0.070 dB at code 9 in the same run. The
excess from the inputs is printed beside it as cl_excess_inp_db.

2.12 Wake-up measured after a short power-down
----------------------------------------------

The wakeup testbench started from the active operating point and held en low
for 10 us, so the outputs were still near vocm when en rose, and it read
189 ns at ss_cold (release attempt on 780f555). After a long power-down the
outputs leak to a rail, and the power-down operating point puts them at about
1 mV. The testbench now starts from that operating point, en low from time
zero, and runs codes 0 and 9 at 1 Vpp differential output. At ss_cold it
reads 291 ns at code 0 and 217 ns at code 9, limited by the output common mode
(signoff sim of wakeup on commit 554a798, extracted core). Both are inside the
1 us limit and the 300 ns stretch.

After the recompensation of Section 2.13 the same testbench reads 343 ns at
ss_cold, code 0, and 248.5 ns at most at the other corners (signoff run of
commit 917ce83's circuit, extracted core). The output common mode settles
last: it must climb from about 0 V to vocm, and the Z common-mode Miller
capacitor grew from 0.22 to 0.25 pF to hold that loop's margin with the
smaller nulling resistor. The wake-up row (1 us) is met with a wide margin,
and the 300 ns stretch row, which gates nothing, is missed at ss_cold.

2.13 Resonant pole pair above the differential crossover
---------------------------------------------------------

On the drawn core the differential loop read 65 deg of phase margin at code 0,
yet its gain margin was 8.4 dB (7.0 dB at 1 pF per output) and the least
abs(1 + T) was 0.52 (0.48 at 1 pF). T was an integrator times a pole pair near
166 MHz with Q 1.26, and the closed loop peaked 2.85 dB above its 1 MHz gain
(3.56 dB at 1 pF) and drooped up to 1.66 dB by 40 MHz (loop and bw
testbenches at tt on commit 192cb5a, extracted core). The 5.2 kohm nulling
resistor put its zero near the crossover, which held abs(T) on a shelf of
about Rz/Rf until the pair cut it off, so the loop crossed near 76 MHz with
the pair just above it. A phase margin alone does not see that pair.

The loop was refitted in scratch decks on the extracted core, with the
nulling resistor, the Miller capacitor, the Z common-mode Miller capacitor and
the degeneration resistor as parameters. T is k/(s Cc Rf) times a zero from
Cc(Rz - 1/gm2) and a pole pair set by the output and Z-node capacitances, and
the pair's Q falls with Rz. The resistor trades the 2 pF peak at ff_hot, where
the crossover is highest, against the 1 pF droop at ss_hot, where it is
lowest: 1.6 kohm gave 0.56 dB of peak at ff_hot and 1.86 kohm gave 0.39 dB
with 0.86 dB of droop at ss_hot. A smaller Rz also hands all of Cc to the Z
common mode, whose loop fell to 43 deg at ff_hot with the old 0.22 pF Miller
capacitor. The committed values are below.

========== ========== ========== =========================================
Device     Before     After      Reason
========== ========== ========== =========================================
RNP, RNN   5.2 kohm   1.86 kohm  damps the pair above crossover
CCP, CCN   0.54 pF    0.49 pF    crossover near 55 MHz at tt
RDEG       295 ohm    165 ohm    more second-stage gm, output pole higher
CMZP, CMZN 0.22 pF    0.25 pF    Z common-mode margin with the smaller Rz
========== ========== ========== =========================================

With the srn shield of Section 2.11, the peak is at most 0.39 dB (ff_hot,
code 9, 2 pF), the droop at most 0.86 dB (ss_hot, code 0, 1 pF), the gain
margin at least 11.8 dB (ff_cold) and the lowest bandwidth 87 MHz (ss_hot),
against 128 MHz before. THD at 0 dB at ss_hot moved from -66.78 to -66.63 dBc
and noise stayed at 14.23 nV/rtHz (signoff sim of bw, loop, thd_0db and noise
at the five corners on the circuit of commit 917ce83, extracted core).

The least abs(1 + T) stays at 0.64 to 0.66 against the plan's 0.7, at code 9
with 2 pF. The lag that sets it lies in the path from the output through Rf,
S, the input-stage loop, the M3 mirror and the Z cascode, about 30 deg at
code 0 and 39 deg at code 9 at 100 MHz at tt, and no choice of the
compensation removes it. In the scratch decks the nulling resistor from 1.0
to 5.2 kohm gave at most 0.68. A Miller capacitor of 0.38 or 0.43 pF gave
0.56 to 0.64 with peaks over 1 dB. Half the degeneration resistor or half the
input-stage lead capacitor CX gave nothing, and the second stage at 1.5 times
its current gave 0.03 more for 2.6 mW and 0.2 dB more droop. A faster
input-stage loop or cascode compensation into the Z cascode's source are the
changes left. The row is on the pending list with its best figure.

2.14 Top-level taps on curamp's foreign Metal4 lines
----------------------------------------------------

The first assembly of the macro failed LVS twice at curamp. The vcmi drop
landed on the Metal4 line at x = 0 above curamp's vcmi gate bar, and the vco
tap landed on the same column over the vco strap, but that line is curamp's
vbp bias line, which runs up the axis over both. The match reported a merged
vco and vbp net with one power-down PMOS lost from en and vdd, and a
hierarchical Magic extraction of the macro showed the extra curamp port
MSP/G tied to vco. vcmi now joins the Metal2 gate bar 5.5 um west of the axis
and vco its Metal3 strap at x = 8 um, each where a scan of curamp's Metal4
and Metal5 found the column free. The macro's LVS in signoff/macro.toml covers
such a slip, and a planted fault (uncrossed Rf returns) checks that it fails.

2.15 Loop break on the wrong side of the common-mode Miller capacitors
----------------------------------------------------------------------

The loop testbench breaks the common-mode loops at vco and vcz, which the
flat extraction holds as one net each. The first cut of the loop core put
every MOS gate on the curamp side and everything else, the Miller capacitors
CMOP, CMON, CMZP and CMZN included, on the cmfb side. The broken Z loop then
had a right-half-plane pole, its phase rose through +90 deg, and the row read
447 deg, which the 45 deg limit passed. At curamp's own port those
capacitors sit on the curamp side, so MIM terminals now go there too
(rumba/reduce.py, open_loops), and the margins read 56.2 and 57.3 deg at tt
(signoff sim of loop on commit 95e29b9) against 56.4 and 56.8 deg on the
block hierarchy before the top level was drawn (CI run on b10d905). The loop
testbench now prints any margin over 180 deg as 0, because neither a phase a
turn away nor an unstable broken loop gives a margin.

2.16 First Newton pass on the flat macro
----------------------------------------

On the flat macro the first Newton pass of every operating point drives the
rppd units past their vmax and ngspice logs tens of megabytes of warnings per
run (22 MB for the gain testbench at tt) before gmin stepping converges. The
option noopiter, which starts with gmin stepping, gave the same figures with
a 3 kB log, but in a full sign-off run (commit 95e29b9) the power-down
operating point of the model's wake-up run then failed at ff_hot, where the
default sequence converges through true gmin stepping. The option was taken
out again, and the logs stay large.

2.17 Reduced macro netlist hid the input's path into S
-------------------------------------------------------

The first reduced netlist of the whole macro moved every coupling under
1 fF to ground, as srn's does. At tt its loop testbench read a closed-loop
excess of 0.10 dB, against 0.30 dB on Magic's full netlist of the same
layout (signoff sim of loop at tt on commit 95e29b9, the full netlist in a
temporary configuration). Each switch node and gate line couples 0.3 to 1 fF
into S, about 9 fF per side in all, and the same small couplings sit along
the input lines, so together they carry the input into S outside the loop.
Keeping only the couplings to sp and sn gave 0.13 dB, and keeping every
coupling (the dummies still left out and the fingers merged) gave 0.29 dB.
The loop testbench's core now keeps every coupling, while the netlist of the
other rows keeps the 1 fF threshold, which agrees with Magic's netlist on
those rows (Section 5.2). Keeping every coupling in that netlist too made the
whole sign-off run longer than the 40 minutes that CI allows. The excess row
(0.3 dB) is now close to its limit on the drawn macro. Section 2.18 finds
that the couplings into S carry only a small part of it.

2.18 Closed-loop excess on the drawn macro: its source, three attempts
----------------------------------------------------------------------

Section 2.17 put the excess down to the couplings into S. A bisection of
the loop core does not bear that out. In scratch copies of the loop
testbench at ss_hot (the run folder of make signoff on commit c53c06c,
code 0 at 2 pF), every coupling under 1 fF was moved to ground except one
group at a time:

================================================= ============
Small couplings kept                              cl_excess
================================================= ============
none (the 1 fF threshold)                         0.136 dB
those touching sp or sn                           0.169 dB
those touching curamp nets                        0.136 dB
those touching the outputs                        0.148 dB
those touching srn nets, ap and an                0.362 dB
every coupling (the loop core as signed off)      0.363 dB
================================================= ============

Within srn, the couplings between the two arms that conduct at code 0 (R0
and Rf) and the units and switch nodes of the nine open arms carry most of
it: about 14 fF from the open arms to R0 and 15 fF to Rf per side, in
165 pieces of which 3 reach 1 fF, from neighbouring units of the common-centroid array.
Kept alone, those to Rf gave 0.197 dB and those to R0 0.172 dB; the effect
of the groups does not add linearly. The excess rises with the square of
frequency (0.003 dB at 10 MHz, 0.20 dB at 96 MHz, 0.36 dB at 137 MHz, where
the closed loop is already 7.5 dB down).

Three attempts, each in the same scratch decks (codes 0 and 9 at 2 pF,
ss_hot, every coupling kept):

1. A cross-coupled capacitor from an to sp and from ap to sn, 4, 8 and
   12 fF, to cancel an input path into S: 0.361, 0.361 and 0.363 dB. A
   capacitive path into a low-impedance S adds in quadrature to the input
   arm's conductance and moves the magnitude only in second order, so this
   is not the mechanism.
2. The second stage at 1.5 times its width and current (tails, pair and
   loads): 0.335 dB at code 0, 0.084 dB at code 9; the least abs(1 + T)
   rose from 0.700 to 0.715 at code 0 and from 0.665 to 0.685 at code 9.
   The supply current rises by 0.4 mA per side (about 2.6 mW).
3. A smaller Miller capacitor, 16.5 um and 15 um squares in place of
   18 um: 0.356 and 0.349 dB, with the phase margin at code 9 down from
   59.3 to 52.3 and 44.5 deg and the least abs(1 + T) down to 0.61 and 0.54.

None brings the row under 0.3 dB at ss_hot. The change left is in the
srn array: a vss shield row between the R0 and Rf units and the open arms'
units, which costs the array's common centroid and area. The row stays on
the pending list with its best figure.

2.19 THD at the 0 dB code set by the input buffer
-------------------------------------------------

THD at the 0 dB code read -66.6 dBc at ss_hot and -66.8 dBc at ff_hot on
the whole extracted macro (run of make signoff on commit c53c06c), against
the -70 dBc stretch row, with the cold corners near -76 dBc. The loop gain at
15 MHz was expected to set it, but a copy of the thd_0db testbench at ss_hot
that also wrote the buffer outputs gave HD3 -67.5 dBc on ap - an alone, so
the buffer made nearly all of it. At the 0 dB code the buffer takes the full
2 Vpp differential input, and at the 0.4 V trough its follower runs with
little Vsd above Vsd,sat, because the follower drain is pinned near the shunt
device's gate voltage. The follower's output conductance, which the gain trim
corrects only to first order, then changes over the cycle.

The follower was lengthened to 240 um / 0.6 um at the same W/L, so its output
conductance is lower at the trough, and the level-shift current was raised
(MLP 2 to 2.9 um, 17 to 26 uA at tt), so the follower drain sits lower. The
sink cascode was narrowed (120 to 100 um) to give back the drain capacitance
that the output impedance at 100 MHz depends on, and the source was raised to
1.6 mA to pay for the rest; the gain trim resistor was re-centred (31 to
41 kohm) for the lower conductance, and the cascode bias reshaped so that
MCP keeps 50 mV at ff_hot. curamp's M1 followed to 240 um / 0.6 um as the
follower's replica. On the schematic (thd_0db through
python3 -m rumba.crossing on commit 708e1d1 against 4db772b) the 0 dB THD went from -66.8 to -70.6 dBc
at ss_hot and from -66.8 to -72.1 dBc at ff_hot, and the buffer's loop
margin fell by 7 to 9 deg (47.5 deg at ff_cold, the least).

3. Open observations
====================

The buffer output impedance at 100 MHz stays over the plan's 10 ohm at ss_hot
and at ff with wcs resistors, as Sections 2.5 and 2.8 describe, and is on the
pending list.

M3 carries about 0.35 mA at tt rather than 0.4 mA, because the Rf DC current
leaves the summing node. Its 125 uA signal peak is then 35 % of its bias at tt
and about 43 % at ss_cold with the bias at 0.65 of typical, over the plan's
40 % rule for each stage (amp_loop and amp_hd3 testbenches, schematic). The
open-loop HD3 row and both THD rows are met at every corner. A larger S source
(about 1.2 mA) would restore the rule.

On the drawn inbuf the output impedance at 100 MHz is worse than on its
schematic: 14.3 ohm at ss_hot against 11.9 ohm, and over 10 ohm at tt and
ss_cold too (run of make signoff on commit c53c06c, buffer testbench on the
extracted block). Without its wiring capacitance the extracted block gives
7.1 ohm at tt. The drain straps were reordered off their own outputs (11.1 to
10.4 ohm at tt); a floorplan with shorter drain straps is the change left. After the follower was resized for THD
(Section 2.19) the drawn block gives 13.9 ohm at ss_hot (run of make signoff
on commit 4d7c821).

The drawing brought up three points of the schematics that no row judges.
inbuf carries 1.6 mA per side in MPP at tt against the plan's 1.0 mA (the
power row is met). Its internal bias nodes vbp and vbc carry 2.7 pF each
(CVBP, CVBC), where the plan asks for no large capacitor on a bias line
because wake-up includes their settling; the wake-up row is met. The bias
start-up device MSP draws 4.3 uA at tt once started. In the macro, en and g8
run side by side along the code bus and couple 112 fF; both are static CMOS
levels.

4. Range crossings
==================

Each block's shortest testbench was run once, outside CI, at the crossings
that the specification's ranges allow, with the kit's model sections for each
point (make crossings, which runs python3 -m rumba.crossing, on the schematic
netlists of the commit that adds this section). The points are listed below.
Slow and cold is the locked ss_cold corner itself.

============== ========= ======== ======= =========
Point          MOS       Passives Supply  Temp.
============== ========= ======== ======= =========
ss_cold        ss        wcs      3.0 V   -40 C
ff_hot_3v0     ff        bcs      3.0 V   85 C
ss_cold_bcs    ss        bcs      3.0 V   -40 C
ss_hot_bcs     ss        bcs      3.0 V   85 C
ff_cold_wcs    ff        wcs      3.6 V   -40 C
ff_hot_wcs     ff        wcs      3.6 V   85 C
============== ========= ======== ======= =========

The worst figure of each testbench over the six points is given in the next
table with the point where it falls.

============ ========================================= =============== ============
Testbench    Figure                                    Worst           Point
============ ========================================= =============== ============
buffer       output impedance at 100 MHz               11.0 ohm        ff_hot_wcs
buffer       follower gain error, 0 dB or 18 dB load   0.017 dB        ff_cold_wcs
buffer       trough margin                             0.264 V         ss_hot_bcs
buffer       local loop margin                         57.7 deg        ff_cold_wcs
switch_arm   arm HD3 at 5 MHz                          -81.9 dBc       ff_hot_wcs
switch_arm   conductance ratio against 2 dB x code     0.0173 dB       ff_hot_3v0
amp_loop     lowest loop margin (Z common mode)        49.1 deg        ss_hot_bcs
amp_loop     DC differential loop gain                 66.2 dB         ff_hot_wcs
amp_hd3      open-loop HD3                             -66.2 dBc       ff_hot_3v0
startup      bias ratio after a supply ramp            1.000           every point
pdown_held   power-down current with held pins         0.021 uA        ff_hot_wcs
latch        error after release from each rail        0.70 mV         ff_hot_wcs
headroom     least Vds - Vdsat over the cycle          53 mV           ss_cold
============ ========================================= =============== ============

Every block works at every crossing. The only figure outside its budget is the
buffer output impedance at 100 MHz, which already misses at ss_hot and stands
on the pending list. The crossings moved the design in three places before
these runs, all described in Sections 2.8 and 2.9: the buffer sink stack and
gain trim, the curamp vcp bias and Z cascode bias, and the cmfb tails.

The same testbenches and the headroom run were repeated once on the drawn
views (make crossings EXTRACTED=1 and make headroom EXTRACTED=1, views of
commit 17e12b3): the reduced netlist of the whole macro for startup,
pdown_held, latch and the headroom run, and each block's extraction for the
block testbenches, which then hold no wiring between the blocks. The
headroom run and the block testbenches used the macro netlist with couplings
under 1 fF moved to ground (Section 2.17); the netlist was changed while the
last three testbenches (startup, pdown_held, latch) ran, so those may have
read either form. The loop testbench was also run on the macro at
ss_hot_bcs, the crossing where the Z common-mode margin of the block
testbench is lowest, with every coupling kept.

============ ========================================= =============== ============
Testbench    Figure                                    Worst           Point
============ ========================================= =============== ============
buffer       output impedance at 100 MHz               12.9 ohm        ff_hot_wcs
buffer       follower gain error, 0 dB or 18 dB load   0.017 dB        ff_cold_wcs
buffer       trough margin                             0.263 V         ss_hot_bcs
buffer       local loop margin                         62.8 deg        ff_cold_wcs
switch_arm   arm HD3 at 5 MHz                          -82.1 dBc       ff_hot_wcs
switch_arm   conductance ratio against 2 dB x code     0.0170 dB       ff_hot_3v0
amp_loop     lowest loop margin (Z common mode)        43.7 deg        ss_hot_bcs
amp_loop     DC differential loop gain                 68.3 dB         ff_hot_wcs
amp_hd3      open-loop HD3                             -65.8 dBc       ff_hot_3v0
startup      bias ratio after a supply ramp            1.000           every point
pdown_held   power-down current with held pins         0.014 uA        ff_hot_wcs
latch        error after release from each rail        0.83 mV         ff_hot_wcs
loop         Z common-mode margin, whole macro         45.2 deg        ss_hot_bcs
loop         least abs(1 + T), whole macro             0.600           ss_hot_bcs
headroom     least Vds - Vdsat over the cycle          53 mV           ss_cold
============ ========================================= =============== ============

The amp_hd3 run at ss_hot_bcs stopped at 5 ps with a time step too small at
vocm, and was not repeated, so that point has no HD3 figure on the drawn
views. The Z common-mode loop of the amplifier alone falls to 43.7 deg at
ss_hot_bcs, under the 45 deg that the rows ask at the locked corners, while
the same loop in the whole macro, with its wiring, keeps 45.2 deg there. The
other figures stay within their limits; the buffer output impedance at
100 MHz and the least abs(1 + T) are on the pending list. The least margin in
the headroom run is again 53 mV, at the inbuf trim mirror output (MOP) at
ss_cold, and 54 mV at the sink cascode (MCP) at ff_hot.

5. Layout
=========

5.1 Blocks
----------

inbuf, srn, curamp, cmfb and bias are drawn by short Magic Tcl scripts from
the kit's device generators (make layout). Each has its own sign-off
configuration of kind analog, with DRC, LVS and one row on the extracted
block at tt, ss_cold and ff_hot. The figures below come from those
configurations in the run of make signoff on commit c53c06c, where each ended
SIGNOFF PASS.

====== ============= =========== ============================================
Block  Size (um)     Wiring (fF) Block row, worst of three corners
====== ============= =========== ============================================
inbuf  319.2 x 157.4 1723        output impedance at 1 MHz, 1.22 ohm
srn    187.8 x 81.7  1745        conductance ratio error, 0.017 dB
curamp 138.2 x 120.7 1048        S input impedance at 100 MHz, 93 ohm
cmfb   113.9 x 36.2  246         output CM sense gain, 22.7 dB
bias   151.0 x 33.0  245         line current against the schematic, 0.0013 %
====== ============= =========== ============================================

In inbuf the two followers mirror about the block's axis, and every matched
pair (followers, shunt devices, sinks and their cascodes, the trim mirrors)
is split ABBA across that axis with a rail-tied dummy at each row end. Its
MIM capacitors stand at the sides, clear of the supply straps. The drawn
block adds about 80 fF to drain_p and 55 fF to shunt_p, mostly the ABBA drain
straps running the length of the rows, which raises the output impedance at
100 MHz (Section 3). In bias the PMOS mirror is one common-centroid row of
MP1, MP2 and the three output devices, the NMOS pair MN1 and MN2 another, and
RS runs between two vss dummy strips beside the MN2 source. Each bias line
leaves on its own Metal3 track.

The srn array is 4 rows of 73 rppd units inside a ring of dummies, with each
arm mirrored about the centre column. The arm centroids sit within 0.31 of a
unit pitch of the array centre (Rf). The summing-node strap carried 161 fF,
most of it to the switch-node nets across the switches. With the shields of
Section 2.11 the block grew to 187.8 um by 81.7 um and the strap to 193 fF,
most of it now to vss (make reduced on commit c23b761). In curamp the two sides
are mirrored about one axis, M1 and M2 are ABBA rows of two halves, and M3 and
M4 share one common-centroid device row. In cmfb the sense resistors run side
by side between dummies and the Z pair is common-centroid. The output CM pair
and the two mirror loads are ABBA rows of two fingers between dummies, each
device having two fingers in the schematic for it; the cmfb configuration
signed off on that layout with a CM sense gain of 22.7 dB at ff_hot, its
worst corner (extracted, sign-off run on aa14a91). Magic writes no EXTBlock layer over rppd, so each
script draws it in a small cell of its own that it reads back as GDS.

In the macro rows all three drawn blocks are simulated extracted (capacitance
only; wire resistance is not extracted): curamp and cmfb from Magic's netlists
and srn from the reduced copy of Magic's netlist that Section 2.10 describes.
The two srn netlists were compared over the whole macro sign-off at the five
corners: the run of a temporary configuration on commit 76cf5ea with Magic's
srn netlist, and the sign-off run on commit 4a8bdbb with the reduced one (both
signoff run, the other blocks alike). The loop rows have no figure in the
first run (Section 2.10). They were compared at tt alone, the loop deck of a
signoff sim on 4a8bdbb run again by hand with Magic's srn netlist (rf[1]
labelled) in place of the reduced one: differential loop 62.33 deg reduced
against 62.92 deg with Magic's netlist, buffer loop 53.05 against 52.71 deg,
input stage 69.68 against 70.47 deg. The run with Magic's netlist ended in
the common-mode part of the deck without printing its two figures (its log
stops among the rppd vmax warnings), and it was not repeated, so the two
common-mode margins were not compared.

=========================== ============= ============= =======
Row, worst of five corners  Magic's srn   Reduced srn   Corner
=========================== ============= ============= =======
gain error (dB)             0.0295        0.0295        ss_cold
lowest bandwidth (MHz)      128.36        128.42        ss_hot
bandwidth spread            1.159         1.149         ss_hot
THD, 0 dB code (dBc)        -66.78        -66.77        ss_hot
THD, 18 dB code (dBc)       -74.76        -74.76        ss_hot
input noise (nV/rtHz)       14.233        14.234        ss_hot
wake-up (ns)                184.5         184.0         ss_cold
power-down current (uA)     0.024         0.019         ff_hot
passband peak (dB)          3.17          3.07          ss_cold
passband droop (dB)         1.284         1.292         ss_cold
=========================== ============= ============= =======

The reduced netlist reads 0.1 dB less passband peak, 1 % less bandwidth
spread and up to 0.8 deg of loop margin either way, which is put down to the
coupling between o and the input arms that it moves to ground (not tested
apart), and 5 nA less power-down current, put down to the leakage of the dummy
units that it leaves out. Every other row in the table agrees within 1 %.
This comparison was made on the srn drawn before the shields, and it was not
repeated on the shielded array.

The cmfb ABBA rows (commit aa14a91) were drawn after that comparison. In the
sign-off run on aa14a91 they lowered the output common-mode loop margin from
57.6 to 54.7 deg and the Z common-mode margin from 53.0 to 51.8 deg (worst
corners, ff_cold and ff_hot), with the amp_loop margins alike; they moved
the slowest wake-up from 184 to 189 ns (ss_cold), the rail-release error from
0.80 to 0.95 mV (ff_hot, against 20 mV), and the gain error of single
mismatch samples by up to 3 % (worst sample 0.0386 dB before, 0.0383 dB
after). Every other row moved by less than 2 %.

A planted layout fault (tests/faults/srn_rf_unit_strapped.patch) straps one Rf
unit out with a Metal1 short, and the srn configuration's LVS must fail on it.

5.2 Whole macro
---------------

The macro (layout/rumba_gain.tcl) places the five blocks about one axis: the
code bus band along the bottom edge, cmfb and bias, curamp, the two srn and
inbuf at the top. The routes are written out in the script. Each summing node
leaves the inner end of its srn strap on Metal5, over the strap, and drops
into curamp in the gap between the srn, so sp and sn carry 267 and 266 fF in
all and 0.4 fF to the code bus (Magic's netlist of commit c53c06c). The
outputs drop on TopMetal2 to their pins, and each Rf return crosses under
curamp on TopMetal1 to the opposite side channel. The code bus runs on Metal2
across and Metal3 up and down, out of each srn's lower edge to the side
channels and along the bottom edge, where both sides meet. vdd and vss run up
both side channels on TopMetal2 and reach every block on TopMetal1 or Metal5.
Their straps are 6 um wide, 5 um apart and 5 um from the Rf returns, the
space the kit's rule TM2.bR asks beside a TopMetal2 line over 5 um wide on
a run over 50 um. The kit's deck, as the macro's configuration runs it,
reports no TM2.bR space between two lines that are both that wide (its
check pairs the layer with its own wide part), so only the track positions
in the script hold this space.
The script writes the LEF with Magic's lef write, keeping 1 um of each pin
at the edge and blocking the rest, and the macro's configuration
(signoff/macro.toml) checks DRC, LVS of the flattened macro against the
schematic hierarchy, the LEF, the committed LEF against the one just built,
and a gain row on Magic's full netlist; a planted fault (tests/faults/
macro_returns_uncrossed.patch) uncrosses the Rf returns, and its LVS must
fail.

The rows simulate a reduced copy of the macro's extraction (rumba/reduce.py)
with the dummies left out, the fingers merged and couplings under 1 fF moved
to ground; the loop testbench's core keeps every coupling (Section 2.17).
Magic's full netlist was run once at tt over the macro's testbenches, in a
temporary configuration on commit 95e29b9 with its loop core cut the same
way, and the reduced netlist in the run of make signoff on commit c53c06c.
The layout is the same in both.

======================= ======= ======= =======
Row at tt               Magic's Reduced Unit
======================= ======= ======= =======
gain error              0.0270  0.0270  dB
lowest bandwidth        106.3   106.8   MHz
bandwidth spread        1.061   1.035
passband peak           0.212   0.250   dB
passband droop          0.595   0.605   dB
THD, 0 dB code          -71.86  -71.85  dBc
THD, 18 dB code         -79.87  -79.86  dBc
input noise             12.16   13.26   nV/rtHz
wake-up                 209.5   210.0   ns
active power            25.12   25.12   mW
pins held in power-down 0.0125  0.0052  uA
rail release error      0.471   0.472   mV
differential margin     59.20   59.01   deg
output CM margin        56.08   56.17   deg
Z CM margin             57.00   57.05   deg
buffer loop margin      56.79   57.60   deg
input-stage margin      78.22   78.22   deg
gain margin             12.55   12.53   dB
least abs(1 + T)        0.654   0.653
closed-loop excess      0.296   0.291   dB
======================= ======= ======= =======

Most rows agree within 1 %. The input noise reads 9 % higher on the reduced
netlist (13.26 against 12.16 nV/rtHz), the passband peak 0.04 dB higher and
the bandwidth spread 2 % lower, so the reduced netlist errs on the side of the
limits there; the cause of the noise difference was not traced. The loop
rows use the core with every coupling in both. The pins-held current differs
by 7 nA, the dummy units' leakage that the reduction leaves out.

6. Behavioural model
====================

6.1 Form
--------

The Verilog-A model (model/rumba_gain.va) takes the gain as the sum of the
arms that are on, each arm's conductance over 1/Rf fitted from the gain at
1 MHz of the code that adds it. The loop gain is fitted from a transistor run
of the differential loop at the same corner (benches/model_loop.sp, the same
double injection across the first Rf unit as the loop testbench), from 1 to
80 MHz at every code:

    T = 2 pi fu (ydiv + 2)/(ydiv + 1 + G) / (s (1 + s/(wp qp) + s^2/wp^2))

with wp = 2 pi fp exp(kp (G - 1)). The integrator follows the current division
at S, where the input network takes summing-node current from the amplifier,
and the closed loop is G T/(1 + T). A third-order term on the input side
(buffer and input arms) and one at the amplifier output, inside the loop,
give the distortion. The second is fitted with the fitted 1 + T at the third
harmonic, so the loop suppresses it as it does in the circuit. Input noise
and summing-node noise (white and flicker each) are fitted from .noise at
codes 0 and 9, and the wake-up is two first-order lags each for the signal
and the output common mode. In power-down the outputs float: each leaks to a
rail through conductances fitted from an AC run at the power-down operating
point, and the common-mode lags follow the floating output, so the wake-up
starts from the output's own level.

The closed loop has three poles per code, one more than the specification's
model description. With T an integrator times one pole, fitted honestly on
the loop run up to a little above its crossover, the passband error was
0.20 dB but every code's bandwidth came out 26 % low (model testbench at tt
on commit 262de48): the -3 dB point lies near twice the crossover, where the
circuit's T falls more slowly than one pole allows. A feed-forward term in
the closed loop left it at -26 %, and an integrator times two real poles
gave -15 %. Two-pole forms that met the bandwidth did so only with T bent
about 2 dB away from the loop run at 5 MHz, which is the fault that this form
replaces, so the pole pair was kept.

6.2 Fits that did not serve
---------------------------

The first model fitted two closed-loop poles to the magnitude of every code
from 1 MHz to 1.3 times its bandwidth (release attempt on 780f555). Its
bandwidths agreed within 3 %, but the loop gain that those poles imply was
28.6, 19.1 and 10.2 dB at 5, 15 and 40 MHz at tt, where the loop testbench
read 20.1, 10.8 and 3.6 dB. The model stayed flat at 30 MHz where the circuit
drooped 0.86 dB, its passband differed from the transistors' by up to 1.78 dB
from 1 to 40 MHz, and its cubic term was split with its own 1 + T, so the IM3
and THD records followed the wrong loop.

On that circuit a fit of the loop run itself needed an integrator, a zero and
lag pair and a pole pair, because the loop had a resonant pair near 166 MHz
(Section 2.13), and a feed-forward term in the closed loop for the input
reaching S outside the loop (Section 2.11). Both went with the circuit fixes,
and the form of Section 6.1 was fitted on the recompensated core.

6.3 Agreement
-------------

The model testbench fits at each corner from its own transistor runs (the
extracted core, as every macro row) and runs the model through the same
testbenches. It prints the worst per-code bandwidth error (row
model_bandwidth) and the largest passband magnitude error from 1 to 40 MHz
over the ten codes (row model_passband). The table gives two corners from
signoff sim runs of the model testbench on commit 9de7f45, which the records
use; the datasheet gives all five from the release attempt.

================================ =============== ===============
Figure                           tt              ss_hot
================================ =============== ===============
Bandwidth error, worst code      6.8 %           7.0 %
Passband error, 1 to 40 MHz      0.10 dB         0.13 dB
Group-delay error at 30 MHz      0.13 ns         0.17 ns
Lowest bandwidth, model / ckt    103.1/107.2 MHz 85.1/87.2 MHz
Loop gain at 15 MHz, model / ckt 11.57/11.57 dB  10.11/10.10 dB
Loop gain at 40 MHz, model / ckt 2.97/2.96 dB    1.45/1.42 dB
HD3 0 dB, model / ckt            -72.2/-71.9 dBc -67.1/-66.7 dBc
HD3 18 dB, model / ckt           -80.4/-80.0 dBc -73.3/-74.4 dBc
Wake-up, model / ckt             159/159 ns      185.5/185 ns
================================ =============== ===============

The model's wake-up follows the code-0 transistor run, and its lags do not
depend on the code, although the wakeup testbench finds code 9 up to 34 %
slower than code 0 (ss_hot and ff_cold) and code 0 the slower one at ss_cold. One transistor two-tone run on the extracted core
(tt, code 0, tones at 20 and 21 MHz, make im3-anchor) gave -72.00 dBc where
the model gives -73.85 dBc, so the model reads 1.85 dB low there. b3 and c3
are fitted at 5 MHz alone.

6.4 Tests that failed first
---------------------------

The fitting test that recovers the two third-order terms from an RK4 run of
the loop equations recovered c3 = 0.02 as 0.0216, 8 % high, because the
fit takes the output's fundamental for the amplifier's and at that size the
compression of the fundamental reaches a few percent. The test now uses
terms of the size the circuit gives (b3 = 0.002, c3 = 0.008, where the model
testbench at tt on the extracted core gave 0.0009 and 0.0026) and recovers both within 5 %.

Two signoff sim runs of the model testbench started at once in the same
output folder: the second stopped with "another run is using" that folder.
Each run now takes its own --out, as the record targets do.

6.5 Fault on the model
----------------------

The circuit fault tests/faults/bias_resistor_short.patch draws the bias
generator's reference resistor 18 um long instead of 22 um. With it, the
model testbench at tt (signoff sim on a patched copy of the working tree
just before commit 780f555, extracted core) fitted a supply current of 10.33 mA against 7.61 mA, w0 at 148 MHz
against 134 MHz and c3 of 0.0037 against 0.0026, and the lowest bandwidth
rose from 151.0 to 164.4 MHz in both the circuit and the model; the power
testbench read 34.1 mW against the 30 mW limit, so the active power row
catches it.

7. Noise and distortion margins
===============================

Every binding row was met with little to spare at ss_hot: input noise at
14.83 nV/rtHz against 15, and THD at the 0 dB code at -66.6 dBc against the
-70 dBc stretch row. The noise has a project row of its own at 12.5 nV/rtHz
(noise_margin), and both THD stretch rows are aimed at every corner.

7.1 Noise
---------

``make noise-table`` runs the noise testbench's stimulus with one summary
point per generator and prints the ten largest devices, each referred to the
input and averaged over 1 to 12 MHz as the noise row is, so that their
squares add to the row's figure. On the extracted macro a device is known by
its nets; the table names its schematic device. Before the change
(``make noise-table EXTRACTED=1`` on commit 4db772b, ss_hot, 18 dB code,
14.83 nV/rtHz in all):

========== ============================== ======== ======
Device     Role                           nV/rtHz  Share
========== ============================== ======== ======
MXP, MXN   curamp X sinks                 4.37     8.7 %
MKP, MKN   inbuf sinks                    4.08     7.6 %
MSP, MSN   curamp S sources               3.99     7.2 %
M1P, M1N   curamp common-gate inputs      3.28     4.9 %
M4P, M4N   curamp mirror into Z           3.16     4.5 %
========== ============================== ======== ======

Each line holds both sides; M3 (2.93 nV/rtHz each, 3.9 %), the followers
(2.86, 3.7 %) and the Z sources (2.53, 2.9 %) follow. The devices give
89.5 % of the noise power and the rppd resistors 10.5 %.

After the change (``make noise-table EXTRACTED=1`` on commit 4d7c821,
14.00 nV/rtHz in all, 12.58 at tt):

========== ============================== ======== ======
Device     Role                           nV/rtHz  Share
========== ============================== ======== ======
MKP, MKN   inbuf sinks                    4.17     8.9 %
M1P, M1N   curamp common-gate inputs      3.31     5.6 %
M4P, M4N   curamp mirror into Z           3.11     4.9 %
RXP, RXN   curamp X-sink degeneration     3.06     4.8 %
MFP, MFN   inbuf followers                2.87     4.2 %
========== ============================== ======== ======

M3 (2.86 nV/rtHz each, 4.2 %), the X sinks themselves (2.58, 3.4 %), the Z
sources (2.50, 3.2 %), the S-source resistors RSP and RSN (2.09, 2.2 %) and
the S sources (1.64, 1.4 %) follow. The devices now give 74.3 % of the noise
power and the rppd resistors 25.7 %. Each S side fell from 3.99 to
2.66 nV/rtHz (device and resistor together) and each X side from 4.37 to
4.00 nV/rtHz.

The current sources and sinks that reach S, X and Z were degenerated where
the headroom allowed. Each attempt below was run on the macro schematic at
ss_hot, 18 dB code (python3 -m rumba.crossing noise, on working copies
between commits 4db772b and 0051dc5), with the other rows' testbenches at
tt, ss_hot and ff_hot.

====================================================== ============ =============================================
Change                                                 Noise        Outcome
====================================================== ============ =============================================
S sources, 400 ohm (RSP, RSN), MSP 100 to 108 um       14.15        kept; MB1 62 mV above saturation at ss_hot
and X sinks, 600 ohm (RXP, RXN), MX 1 um long          13.84        kept; THD at 18 dB 0.25 dB lower (-74.6 dBc)
and the M3/M4 mirror, 150 ohm                          13.65        rows met, not drawn: M3 and M4 share source
                                                                    diffusion in the drawn row
and the M3/M4 mirror, 300 ohm                          13.48        passband peak 0.55 dB at tt, 0.67 at ss_hot
S, X and Z sources, then the mirror at 300 ohm         13.72, 13.35 Z common-mode margin 44.7 deg at ff_hot
wider devices, larger resistors on every source        no figure    M1 -10 mV and MZ -11 mV at ff_hot
denser inbuf sinks (480 um / 2 um)                     14.27        sink cascode 119 mV into triode at ff_hot
====================================================== ============ =============================================

The aim of 12.5 nV/rtHz is not reached. The X sink, the largest term left,
has its drain at the M3 gate voltage, about 1.16 V, and a degeneration
resistor only beats the device's own noise above about 1.5 kohm, 0.9 V at
0.6 mA. Raising X by degenerating M3 and M4 takes M1 out of saturation at
ff_hot or peaks the response. The inbuf sinks would need about 80 mV more
Vdsat, which the THD change below took. The row stays on the pending list
with its best figure.

7.2 THD at the 0 dB code
------------------------

Section 2.19 gives the cause and the change. The attempts on the buffer
alone used a copy of the buffer testbench with the 0 dB load and an ideal
virtual ground; those on the macro used thd_0db on the schematic
(python3 -m rumba.crossing), both at ss_hot unless named, on working copies
between commits 4db772b and 73707a8.

=========================================== =================== ========================================
Change                                      HD3 or THD          Outcome
=========================================== =================== ========================================
shunt device MSP twice as wide              -72.2 dBc, buffer   output impedance 13.4 ohm at 100 MHz
RGP twice as long                           -72.4 dBc, buffer   12.2 ohm at 100 MHz
level-shift current doubled                 -72.4 dBc, buffer   12.2 ohm, follower current 2.6 % low
follower 320 um / 0.8 um                    -74.8 dBc, buffer   buffer loop margin 41 deg at tt
follower 260 um / 0.65 um                   -71.2 dBc, macro    buffer loop margin 43.6 deg at ff_cold
follower 240 um / 0.6 um, MLP 2.9 um        -70.5 dBc, macro    kept
=========================================== =================== ========================================

With an ideal sink and the follower drain pulled well down the buffer alone
reached -76.6 dBc at ss_hot, so the margin left is set by the sink and its
cascode, which must keep 50 mV at ff_hot while the follower drain comes down.
A folded follower drain was not simulated.

7.3 Summing-node tracking after the change
------------------------------------------

With the follower resized and M1 still at 200 um / 0.5 um, S sat 14 to 21 mV
below the buffer output (schematic, inputs at 0.9 V, codes 0 and 9). With M1
resized as the follower's replica it sits 4.0 to 10.7 mV below (tt 6.0,
ss_cold 6.1, ss_hot 10.7, ff_cold 4.0, ff_hot 5.6 mV; an operating point of
a copy of the noise testbench on the schematic of commit 708e1d1), against
1.0 to 5.1 mV before the change (the design review's runs). The rest is M1's current: the degenerated X sinks carry
0.558 mA at tt and 0.545 mA at ss_hot, 4 to 7 % under the follower's
0.587 mA. No row judges the tracking; the offset drives a common-mode current
of at most 21 uA into each S at the 18 dB code, which M3 absorbs. Trimming the
X-sink bias by that ratio would close it, at the cost of M3's current, and was
not done.

7.4 What the change cost
------------------------

The run of make signoff on commit 4d7c821 (whole extracted macro, five
corners) gives the figures below against the run on commit c53c06c. Noise and
THD improved as intended, and every binding row is still met, but several
loop figures lost part of their margin.

=========================================== ============ ============ =========
Row, worst of five corners                  Before       After        Corner
=========================================== ============ ============ =========
input noise (nV/rtHz)                       14.83        14.00        ss_hot
THD at 0 dB (dBc)                           -66.61       -70.35       ss_hot
THD at 18 dB (dBc)                          -74.25       -74.06       ss_hot
wake-up (ns)                                351.5        320.5        ss_cold
active power (mW)                           25.12        25.67        tt
buffer loop margin, 18 dB network (deg)     62.4         54.2         ff_cold
buffer loop margin in the macro (deg)       54.8         48.4         ff_cold
input-stage loop margin, amp alone (deg)    73.7         71.1         ff_cold
Z common-mode margin (deg)                  52.2         52.0         ff_hot
gain margin (dB)                            12.02        11.97        ff_hot
least abs(1 + T)                            0.637        0.634        ff_hot
closed-loop excess (dB)                     0.363        0.380        ss_hot
curamp input impedance, 100 MHz (ohm)       92.8         98.4         ff_hot
=========================================== ============ ============ =========

The buffer loop margins fell because the longer follower adds gate
capacitance inside the super-source-follower loop; the snubber and lead
capacitor variants tried against it (Section 7.2) lowered the margin further
or raised the output impedance at 100 MHz. Every margin is still over its
45 deg or 10 dB limit and curamp's input impedance under its 100 ohm, but the buffer's loop now has 3.4 deg to spare at
ff_cold, and the least abs(1 + T) and the closed-loop excess, already on the
pending list, moved further from their limits. Recovering the buffer margin
is the change left.

