.. ------------------------------------------------------------------------------
.. datasheet.rst   Rumba-Gain PGA macro datasheet
.. ------------------------------------------------------------------------------

====================
Rumba-Gain datasheet
====================

1. Description
==============

Rumba-Gain is a fully differential programmable-gain amplifier hard macro for
the analog front end of a VDSL receiver, between the line interface and a
12-bit ADC. It is built on IHP SG13G2 with sg13_hv MOS devices, rppd resistors
and MIM capacitors, for a 3.0 to 3.6 V supply and -40 to 85 C. The gain is set
from 0 to 18 dB in 2 dB steps by a thermometer code, and the -3 dB bandwidth
stays above 130 MHz at every code and corner.

The macro is an inverting resistor-feedback PGA around a current amplifier with
a low input impedance. Each input drives a PMOS super-source-follower buffer.
The buffer output drives a thermometer-coded rppd network whose PMOS switches
sit at the virtual-ground summing node, so each switch's on-resistance is part
of its arm. Every arm, and the fixed 4 kohm feedback resistor Rf, carries a
switch sized for the same on-fraction, so the switch spread cancels to first
order. The current amplifier holds the summing node at the buffer's DC level
through a replica of the buffer's level shift, so no DC current flows in the
gain resistors at any code. Rf crosses from each output to the opposite
summing node, and the loop gain does not depend on the code.

2. Pins
=======

The pins are listed in the order of the rumba_gain subcircuit.

========== ========= ============================================================
Pin        Direction Function
========== ========= ============================================================
inp, inn   in        signal input, common mode 0.9 V, 2 Vpp differential at 0 dB
outp, outn out       output, common mode vocm, 2 Vpp differential, 2 pF per side
vocm       in        output common-mode reference, vdd/2 from the ADC
en         in        high: active, low: power-down (CMOS, vdd)
g0 to g8   in        thermometer gain code (CMOS, vdd), g0 first
vdd, vss   supply    3.0 to 3.6 V, ground
========== ========= ============================================================

3. Gain code
============

Code k asserts g0 to g(k-1) and sets a gain of 2k dB. The arms of the network
are built from one rppd unit (2 um by 1.945 um, 286 ohm at tt), and the table
gives each arm with its switch.

====== ============= ======= ==================== ===========
Arm    Pin           Units   Switch W / fingers   Total (ohm)
====== ============= ======= ==================== ===========
Rf     (fixed)       13      80 um / 20           4000
R0     (always on)   13      80 um / 20           4000
1      g0            50      20.8 um / 6          15449
2      g1            40      26 um / 6            12272
3      g2            32      32.5 um / 8          9748
4      g3            25      41.6 um / 10         7743
5      g4            20      52 um / 12           6150
6      g5            16      65 um / 16           4885
7      g6            2 x 25  83.2 um / 20         3881
8      g7            10      104 um / 26          3083
9      g8            8       130 um / 32          2448
====== ============= ======= ==================== ===========

A pattern that is not a thermometer code gives the sum of its arms.

4. Electrical characteristics
=============================

The figures below are the worst of the five sign-off corners (tt at 3.3 V and
27 C, ss at 3.0 V and -40 C or 85 C, ff at 3.6 V and -40 C or 85 C), from the
sign-off run of 2026-12-23 on commit aa14a91. curamp, cmfb and srn are
extracted from their drawn layouts (capacitance only; srn through the reduced
netlist that the design notes, Section 2.10, describe), and inbuf and bias are
schematic netlists, with estimated wire loads on the nets between blocks.

The table gives the specification's binding rows, each with its worst value
over the five corners.

===================================== ============== =============== ==========
Parameter                             Limit          Worst           Where
===================================== ============== =============== ==========
Gain error at 1 MHz, every code       0.4 dB         0.029 dB        ss_cold
Gain error with mismatch (10 seeds)   0.4 dB         0.038 dB        tt
-3 dB bandwidth, lowest code          40 MHz min     128 MHz         ss_hot
Bandwidth spread over codes           1.25 max       1.149           ss_hot
THD, 5 MHz, 2 Vpp out, 0 dB           -60 dBc        -66.8 dBc       ss_hot
THD, 5 MHz, 2 Vpp out, 18 dB          -60 dBc        -74.8 dBc       ss_hot
THD with mismatch, 0 dB (5 seeds)     -60 dBc        -72.0 dBc       tt
Input noise, 1 to 12 MHz, 18 dB       15 nV/rtHz     14.2 nV/rtHz    ss_hot
Wake-up to 1 % and 10 mV              1000 ns        189 ns          ss_cold
Active power                          30 mW          25.1 mW         tt only
Power-down current                    2 uA           0.019 uA        ff_hot only
Phase margin, every loop              45 deg min     49.4 deg        ff_cold
===================================== ============== =============== ==========

The gain response at every code and the wake-up from power-down at tt are
shown below. Both plots are written by ``doc/plots.py`` from the tt runs of
the same sign-off run (extracted core).

.. image:: response.png

.. image:: wakeup.png

The response is not flat up to the -3 dB point. The differential loop crosses
over near 80 MHz with only about 1.9 of loop gain at 30 MHz, so the gain droops
below its 1 MHz value inside the passband and then peaks above 40 MHz. In the
sign-off run above, the bw testbench gave a worst droop of 1.29 dB up to
40 MHz (code 3, ss_cold) and a worst peak of 3.07 dB above it (code 0,
ss_cold), with a lowest -3 dB bandwidth of 128.4 MHz (ss_hot). Every bw run
prints both figures as droop_max_db and peak_max_db.

The drawn blocks are shown below (``doc/layout_png.py``, make layout-plots):
curamp, cmfb and srn.

.. image:: layout_curamp.png

.. image:: layout_cmfb.png

.. image:: layout_srn.png

5. Blocks
=========

The macro is five leaf blocks, each an xschem schematic, joined by two
hand-written SPICE levels (amp and rumba_gain). The table gives the supply
current of each block at tt, from the block testbenches (buffer and amp_loop)
and the bias generator's own run.

========== ================================================================ ===========
Block      Function                                                         Current
========== ================================================================ ===========
inbuf      two PMOS super-source followers, input common-mode sense         3.1 mA
srn        one side's switched rppd network and Rf (two instances)          none
curamp     common-gate input stage, Z branch, second stage                  4.5 mA
cmfb       output and Z common-mode loops                                   in curamp
bias       constant-gm generator with start-up and power-down               0.2 mA
========== ================================================================ ===========

The current amplifier's input device M1 is the same device as the buffer's
follower (200 um by 0.5 um) at the same 0.6 mA, with its gate at the input
common mode, so the summing node sits within a few millivolts of the buffer
output. The local feedback device M3 absorbs the signal current, and its
mirror drives the high-impedance node Z, which the second stage turns into the
output voltage. Miller capacitors (0.54 pF) run from each output to its own Z
node. The output common mode is trimmed through the PMOS loads, and the Z common
mode through the Z sources, each of which the CMFB can turn fully off or drive
well past its mirror current.

6. Power-down and wake-up
=========================

With en low the bias generator stops and every block pulls its mirror gates to
the off rail, vco and vcz go to vdd, and the vcmi divider is cut. No path
remains from vdd, vocm or the inputs, and the outputs float. With en high the
constant-gm generator starts through its start-up branch, the bias lines settle
and both common-mode loops and the signal loop recover. No large capacitor sits
on a bias line except the 4 pF decoupling inside the buffer block.

7. Verification
===============

Every figure comes from ngspice with the kit's models, through the project's
sign-off command. The testbenches drive the inputs through 50 ohm per side,
load each output with 2 pF, take vocm from a source with 1 kohm of output
resistance, and apply code and enable edges of 2 ns. THD uses coherent sampling
(8 periods of 5 MHz at a fixed 0.25 ns step) with tight tolerances, and a
resistor-only deck with the same settings shows the numerical floor. The
testbenches are listed below.

============= ===================================================================
Testbench     What it measures
============= ===================================================================
function      en rises, then codes 0 to 9 are stepped, gain at 1 MHz per code
gain          gain at 1 MHz, every code, AC
bw            -3 dB bandwidth, every code, and its spread
thd_0db       THD at 5 MHz and 2 Vpp output, 0 dB code
thd_18db      THD at 5 MHz and 2 Vpp output, 18 dB code
thd_floor     THD of a resistor-only deck with the THD settings
noise         input-referred noise, 1 to 12 MHz, 18 dB code, .noise
wakeup        10 us of power-down with the tone applied, then en rises
power         active supply power, transient
pdown         supply current 10 us after en falls, tone and vocm applied
startup       supply current after a 1 us supply ramp from zero
loop          every loop gain: differential (ten codes), output and Z common
              mode, buffer (ten codes) and input stage (codes 0 and 9)
latch         both outputs released from each rail
buffer        buffer output impedance, gain, trough margin, local loop
switch_arm    HD3 of each arm at codes 0 and 9, gain quantisation
amp_loop      current amplifier with ideal neighbours, loop gains, DC gain
amp_hd3       open-loop HD3 of the current amplifier
============= ===================================================================

The loops are measured with one voltage and one current injection at a break.
The common-mode loops break at vco and vcz, which the core brings out at both
ends. The other loops break at a series element inside a block, where unit
currents into both of its ends give the injections in Norton form.

8. Open items
=============

The drawn core, its extracted reruns, the Verilog-A model and the faults that
come with them are not built yet. They, and every row that is not met, are
listed in the project's pending list, which every CI run prints.
