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
from 0 to 18 dB in 2 dB steps by a thermometer code. With 2 pF per output,
the -3 dB bandwidth stays above 85 MHz at every code. With 1 to 2 pF per
output, the response up to 40 MHz stays within 0.45 dB above and 0.86 dB
below its 1 MHz gain. Both hold at the five sign-off corners of Section 6.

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

The macro is delivered drawn, as one cell of 494 um by 453.9 um with its LEF
abstract (lef/rumba_gain.lef), an xschem symbol (cells/rumba_gain.sym) and a
Verilog port stub (verilog/rumba_gain.v). Every figure in this datasheet that
names the extracted macro comes from the extraction of that whole drawn cell,
the wiring between the blocks included.

2. Block diagram
================

The signal path runs from the buffers through the two gain networks into the
current amplifier. Rf crosses from each output to the opposite summing node.

::

              +--------+  ap  +-----------------+  sp  +--------------------+
    inp ----->| inbuf  |----->| srn (side p)    |----->|                    |--+--> outp
              |  SSF   |      | R0 + 9 segments |      |   curamp + cmfb    |  |
    inn ----->|  pair  |----->| srn (side n)    |----->|   (amp)            |--|--+--> outn
              +--------+  an  +-----------------+  sn  +--------------------+  |  |
                 vcmi ------------------------------------^        ^ vocm      |  |
                                 Rf: outn -> sp, outp -> sn  <---------------------+
    en --> bias (constant-gm, start-up, power-down) --> every block     g0..g8 --> srn

3. Pins
=======

The pins are listed in the order of the rumba_gain subcircuit, the symbol
(cells/rumba_gain.sym), the Verilog stub (verilog/rumba_gain.v) and the LEF
(lef/rumba_gain.lef). Each is a rectangle 1 um deep at the macro's edge.
x is measured from the macro's axis of symmetry, the LEF origin.

========== ========= ====== =========== ================ ====================================================
Pin        Direction Edge   Layer       x (um)           Function
========== ========= ====== =========== ================ ====================================================
inp, inn   in        top    Metal3      -88.2, 88.2      signal input, common mode 0.9 V, 2 Vpp differential
outp, outn out       bottom TopMetal2   -28, 28          output, common mode vocm, 2 Vpp differential, 2 pF
vocm       in        bottom Metal4      41.7             output common-mode reference, vdd/2 from the ADC
en         in        bottom Metal3      -132             high: active, low: power-down (CMOS, vdd)
g0 to g8   in        bottom Metal3      -150 to -134     thermometer gain code (CMOS, vdd), g0 first, 2 um pitch
vdd        supply    both   TopMetal2   -232, 232        3.0 to 3.6 V, 6 um straps
vss        supply    both   TopMetal2   -243, 243        ground, 6 um straps
========== ========= ====== =========== ================ ====================================================

4. Gain code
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

5. Operating modes
==================

The macro has no clock and no logic; en and the code pins act directly on the
circuit. The modes are listed below.

============ ================== ================================================
Mode         Pins               Behaviour
============ ================== ================================================
Active       en high            gain 2k dB at code k, outputs at vocm
Power-down   en low             every bias line off, vco and vcz at vdd, no path
                                from vdd, vocm or the inputs, outputs float
                                (0.020 uA worst, ff_hot)
Wake-up      en rising          bias start-up, then both common-mode loops and
                                the signal loop settle, 343 ns worst to 1 %
                                amplitude and 10 mV common mode from the
                                power-down state
Code change  g0 to g8, en high  one arm switches at each 2 dB step, the loop
                                gain does not move, no pattern opens the loop
============ ================== ================================================

With en low the bias generator stops and every block pulls its mirror gates to
the off rail, vco and vcz go to vdd, and the vcmi divider is cut. With en high
the constant-gm generator starts through its start-up branch, the bias lines
settle and both common-mode loops and the signal loop recover. No large
capacitor sits on a bias line except the 4 pF decoupling inside the buffer
block. The code may change while the macro is active or in power-down. In the
duty-cycled burst record of Section 8, which changes the code in every off
time, every wake-up meets the wake-up limit.

6. Electrical characteristics
=============================

The figures below are the worst of the five sign-off corners (tt at 3.3 V and
27 C, ss at 3.0 V and -40 C or 85 C, ff at 3.6 V and -40 C or 85 C), from the
run of make signoff on commit 4d7c821 (Section 14). The source column names
the netlist that each figure comes from. "Extracted macro" means the
extraction of the whole drawn macro, top-level wiring included (capacitance
only), through the reduced netlist that the design notes, Section 5.2,
describe; the loop rows use its core with every coupling kept. Mismatch rows
take seeded samples at tt.

The specification's binding rows, and the model's agreement row, are given
first.

===================================== ============== ============ ========= ===============
Parameter                             Limit          Worst        Corner    Source
===================================== ============== ============ ========= ===============
Gain error at 1 MHz, transient        0.4 dB         0.032 dB     ss_cold   extracted macro
Gain error at 1 MHz, every code       0.4 dB         0.032 dB     ss_cold   extracted macro
Gain error with mismatch (10 seeds)   0.4 dB         0.054 dB     tt        extracted macro
-3 dB bandwidth, lowest code          40 MHz min     86.1 MHz     ss_hot    extracted macro
Bandwidth spread over codes           1.25 max       1.068        ss_hot    extracted macro
THD, 5 MHz, 2 Vpp out, 0 dB           -60 dBc        -70.3 dBc    ss_hot    extracted macro
THD, 5 MHz, 2 Vpp out, 18 dB          -60 dBc        -74.1 dBc    ss_hot    extracted macro
THD with mismatch, 0 dB (5 seeds)     -60 dBc        -76.1 dBc    tt        extracted macro
Input noise, 1 to 12 MHz, 18 dB       15 nV/rtHz     14.0 nV/rtHz ss_hot    extracted macro
Wake-up to 1 % and 10 mV              1000 ns        320.5 ns     ss_cold   extracted macro
Active power                          30 mW          25.7 mW      tt only   extracted macro
Power-down current                    2 uA           0.015 uA     ff_hot    extracted macro
Start-up from a supply ramp           0.99 to 1.01   1.00         all       extracted macro
Phase margin, every loop              45 deg min     48.4 deg     ff_cold   extracted macro
Model bandwidth error, worst code     10 %           7.5 %        ss_cold   model
===================================== ============== ============ ========= ===============

The stretch rows are printed and gate nothing. THD at 0 dB and at 18 dB
meets the -70 dBc stretch at every corner (-70.3 and -74.1 dBc at ss_hot).
The wake-up from the power-down state misses the 300 ns stretch at ss_cold
(320.5 ns) and meets it at the other four corners (282 ns at most). The
input noise has a project row of its own at 12.5 nV/rtHz, which is missed
at tt (12.6), ss_hot (14.0) and ff_hot (13.7 nV/rtHz) and stays on the
pending list (design notes, Section 7.1). The least phase margin of any
loop is now the buffer's local loop in the macro at ff_cold, which fell from 54.8 to
48.4 deg with the change that met the THD stretch (design notes, Section
7.4).

The project's own rows follow, for the closed loop, the blocks and their
loops.

===================================== ============== ============ ========= ===================
Parameter                             Limit          Worst        Corner    Source
===================================== ============== ============ ========= ===================
Passband peak, 1 and 2 pF             0.5 dB         0.43 dB      ff_hot    extracted macro
Passband droop to 40 MHz, 1 and 2 pF  1.0 dB         0.86 dB      ss_cold    extracted macro
Gain margin, differential loop        10 dB min      12.0 dB      ff_hot    extracted macro
Least abs(1 + T), differential loop   0.7 min        0.634        ff_hot    extracted (unmet)
Closed-loop excess over the loop      0.3 dB         0.38 dB      ss_hot    extracted (unmet)
Input noise, margin row               12.5 nV/rtHz   14.0 nV/rtHz ss_hot    extracted (unmet)
Power-down current, pins held         2 uA           0.016 uA     ff_hot    extracted macro
Output release from each rail         20 mV          0.83 mV      ff_hot    extracted macro
Buffer output impedance, 1 MHz        2 ohm          1.03 ohm     ss_hot    extracted inbuf
Buffer output impedance, 100 MHz      10 ohm         13.9 ohm     ss_hot    extracted (unmet)
Buffer gain error, 0 dB load          0.02 dB        0.016 dB     ff_cold   extracted inbuf
Buffer gain error, 18 dB load         0.02 dB        0.008 dB     ff_cold    extracted inbuf
Buffer trough margin                  0.25 V min     0.335 V      ff_hot    extracted inbuf
Buffer loop margin, 18 dB / 0 dB      45 deg min     53.1 deg     ff_cold   extracted inbuf
Switch arm HD3, codes 0 and 9         -80 dBc        -84.1 dBc    ff_hot    extracted srn
Unit quantisation gain error          0.05 dB        0.017 dB     tt        extracted srn
Amplifier loop margins (four loops)   45 deg min     51.4 deg     ff_cold   extracted amp
Amplifier DC loop gain                60 dB min      64.8 dB      ff_hot    extracted amp
Amplifier open-loop HD3               -56 dBc        -64.7 dBc    ss_hot    extracted amp
Model passband error, 1 to 40 MHz     0.3 dB         0.15 dB      ss_hot    model
THD of the resistor-only deck         -100 dBc       -183.5 dBc   tt        resistors only
===================================== ============== ============ ========= ===================

Four rows are not met. The buffer output impedance at 100 MHz serves the
gain, bandwidth and THD rows, the least abs(1 + T) and the closed-loop
excess serve the passband rows, all of which are met at every corner, and
the noise margin row holds 2.5 nV/rtHz under the specification's noise row,
which is met. Each stays on the pending list with its best figure (design
notes, Sections 2.5, 2.13, 2.18 and 7.1). "Extracted amp" means curamp and cmfb each from its own
extraction, with no wiring between them.

The model testbench prints, beside its rows, the model's own figures at each
corner. The table gives the worst of each over the five corners, from the
same run.

=========================================== ============ =======
Model figure                                Worst        Corner
=========================================== ============ =======
Gain error at 1 MHz, every code             0.032 dB     ss_cold
Lowest -3 dB bandwidth                      83.5 MHz     ss_hot
Group-delay error at 30 MHz                 0.20 ns      ss_hot
Input noise, 1 to 12 MHz, 18 dB             14.3 nV/rtHz ss_hot
Wake-up from the power-down state, code 0   321.5 ns     ss_cold
=========================================== ============ =======

The model testbench's own transistor runs differ from the rows' testbenches
in one way that shows here: its noise average over 1 to 12 MHz is taken on
log-spaced points, so it reads up to 0.5 nV/rtHz above the noise row's linear
average at the same corner. The model's loop-gain error at 40 MHz, given
in earlier versions of this table, was not read from this run.

7. Typical curves
=================

The gain at every code and the wake-up at tt come from transistor runs of
the extracted macro, written by ``doc/plots.py`` from the tt runs of the run
of make signoff on commit 4d7c821. The noise density at tt comes from the
transistor and model runs of the model testbench that ``make records`` made
on the whole extracted macro on the same commit (Section 8).

.. image:: response.png

.. image:: wakeup.png

.. image:: noise.png

Up to 40 MHz the response stays within the passband rows of Section 6. The
differential loop crosses over near 55 MHz at tt with its pole pair damped,
so the gain rolls off without a peak above the passband. The droop at
40 MHz, run with 1 and 2 pF per output, is largest at ss_cold (Section 6).

8. Model records
================

Records too long for CI run on the Verilog-A model (Section 11), fitted at tt
and at ss_hot, the corner of the worst THD. ``make records`` fits each corner
afresh with ``signoff sim signoff/rumba_gain.toml model --corner CORNER`` and
then runs ``rumba/records.py``, which writes the figures to ``doc/im3.csv``,
``doc/thd.csv`` and ``doc/burst.csv`` and one plot each. Each file's header
names the corners and the run that made the parameters. Every figure in this
section comes from the model, fitted on the whole extracted macro. The
records were made on commit 4d7c821, after the noise and THD changes of the
design notes, Section 7.

Two tones 1 MHz apart, each 1 Vpp differential at the output (2 Vpp together),
are swept from 2 to 40 MHz at 0 and 18 dB. The larger third-order product is
given against one tone.

.. image:: im3.png

At tt the products lie between -82.9 and -73.3 dBc from 2 to 40 MHz for
0 dB, and between -94.7 and -73.7 dBc for 18 dB. At ss_hot they lie between
-77.5 and -66.4 dBc for 0 dB and between -87.7 and -66.1 dBc for 18 dB. The products rise with
frequency because the loop gain that suppresses the amplifier's own
distortion falls, and at 18 dB, where the buffer and input arms see a small
input, that is nearly all of them. One transistor two-tone run on the
whole extracted macro at tt, code 0, with tones at 20 and 21 MHz (make
im3-anchor, benches/im3_anchor.sp) gave -71.98 dBc where the model gives
-78.00 dBc, so the model reads 6.0 dB low there, against 1.85 dB before the
change. The model's third-order terms are fitted at 5 MHz alone, where the
buffer now sets most of the distortion; the cause of the larger difference
at 20 MHz was not traced. The difference is written in the record's
header, and the IM3 figures above 5 MHz must be read with it.

A single tone at 2 Vpp differential output is swept from 1 to 20 MHz.

.. image:: thd.png

At 5 MHz the model gives -77.2 dBc (0 dB) and -80.7 dBc (18 dB) at tt, and
-71.0 and -73.6 dBc at ss_hot, where the THD rows give -70.3 and -74.1 dBc
on the transistors. At 20 MHz it gives -61.2 and -60.9 dBc at ss_hot. The
specification sets THD at 5 MHz only.

In the burst record en is high for 1.6 us of every 3.2 us, and the code
changes 0.4 us into every off time, through 0, 18, 6, 14, 2 and 10 dB. The
input follows the code so that every burst gives a 5 MHz tone of 1 Vpp
differential at the output. Each wake-up is judged as the wake-up row
judges it (1 % amplitude, 10 mV common mode, 1 us limit).

.. image:: burst.png

Every one of the twelve wake-ups (six bursts at each corner) meets the limit.
The first, from the power-down operating point, takes 177.5 ns at tt and
263 ns at ss_hot, the common mode setting the time. In the later bursts the
floating outputs have hardly moved during the 1.6 us off time, and the signal
sets the time: 93 ns at tt and 183.5 ns at ss_hot. The model's wake-up does
not depend on the code (Section 11), and how far the circuit's outputs drift
in a short power-down was not simulated. The mean supply power over the
record is 12.8 mW at tt and 10.6 mW at ss_hot, half of the active power at
50 % duty.

9. Layout
=========

The macro is one drawn cell of 494 um by 453.9 um (0.224 mm2), built by
layout/rumba_gain.tcl from the five drawn blocks (make layout). It is
symmetric about a vertical axis. From the bottom edge up it holds the code
bus band, cmfb and the bias generator, curamp, the two srn (the p side on
the left, the n side mirrored on the right) and inbuf. Each summing node
leaves the inner end of its srn strap on Metal5, over the strap itself, and
drops to curamp in the gap between the two srn, so S stays short and equal on
both sides and the code bus never runs beside it. The outputs drop to their
pins on TopMetal2, and each Rf return crosses under curamp on TopMetal1 to
the opposite side channel. The side channels also carry ap and an, the code
bus and en, and the vdd and vss straps on TopMetal2, 6 um wide and 5 um
apart (the kit's rule TM2.bR), from which every block is fed on TopMetal1 or
Metal5.

.. image:: layout_rumba_gain.png

The drawn blocks are shown below (doc/layout_png.py, make layout-plots):
inbuf, bias, curamp, cmfb and srn. srn is placed twice, once for each side.

.. image:: layout_inbuf.png

.. image:: layout_bias.png

.. image:: layout_curamp.png

.. image:: layout_cmfb.png

.. image:: layout_srn.png

10. Application circuit
=======================

The macro is characterised in the circuit below, which every testbench
builds (benches/testbench.inc).

::

    line interface                                   12-bit ADC
      0.9 V CM --[50 ohm]-- inp           outp --+-- ADC input (2 pF)
      0.9 V CM --[50 ohm]-- inn           outn --+-- ADC input (2 pF)
                                          vocm --[1 kohm]-- ADC reference, vdd/2
      code and enable logic, CMOS levels at vdd, 2 ns edges: g0..g8, en
      vdd 3.0 to 3.6 V, vss ground

The inputs must sit at a common mode of 0.9 V from a source of 50 ohm per side
or less; the input buffers draw no DC current. Each output drives 1 to 2 pF
of ADC sampling capacitance. vocm is a reference input that draws no DC
current, and it may come from the ADC's reference through 1 kohm. The code
and enable pins are CMOS inputs at vdd.

The -3 dB bandwidth figure holds with 2 pF per output, and the passband
figures with 1 to 2 pF. With a lighter load the closed-loop response rolls
off earlier. Copies of the bw testbench with the load capacitors changed were
run on the extracted macro at commit f37a512, codes 0 and 9. At ss_cold,
1 pF per output put the bandwidth below 85 MHz, and 0.9 pF or less put the
droop at 40 MHz above 0.86 dB.

11. Behavioural model
=====================

``model/rumba_gain.va`` is a continuous-time Verilog-A model for OpenVAF with
the macro's pins in the macro's order (``make model`` compiles it to
``build/model/rumba_gain.osdi``). Its equations, with the input conductance
G as the sum of the arms that are on and every quantity normalised to 1/Rf,
are given below.

=========================== ==========================================================================
Quantity                    Model
=========================== ==========================================================================
Gain                        G = arm0 + sum of arm1..arm9 whose pin is high
Loop gain                   T = 2 pi fu (ydiv + 2)/(ydiv + 1 + G) / (s (1 + s/(wp qp) + s^2/wp^2))
Pole pair                   wp = 2 pi fp exp(kp (G - 1))
Closed loop                 G T/(1 + T)
Third-order terms           u = v - b3 v^3 at the input, vout = x - c3 x^3 inside the loop
Noise                       input (white, flicker) and summing node (white, flicker)
Common mode                 outputs about vocm while on, floating with fitted leakage while off
Wake-up                     two first-order lags for the signal (tau_sig) and the common mode (tau_cm)
Supply                      idd while en is high
=========================== ==========================================================================

The pins act through smooth thresholds at vdd/2, and the model has no events.
The model testbench fits every parameter at its corner from transistor runs of
the extracted macro: the arms from the gain at 1 MHz of each code, the loop
gain from a loop run across the first Rf unit (the loop testbench's break)
between 1 and 80 MHz at every code, b3 and c3 from the 5 MHz third harmonic
at codes 0 and 9 with the fitted 1 + T at 15 MHz, the four noise parameters
from .noise at codes 0 and 9, the lags from a wake-up transient at code 0
from the power-down operating point, the output leakage from an AC run in
power-down, and idd from the operating point. It then runs the model through
the same testbenches and prints the worst per-code bandwidth error and the
largest passband magnitude error from 1 to 40 MHz as the model rows. The
model is fitted and compared at 2 pF per output. Its loop gain has no load
term, so it cannot follow the earlier roll-off of the transistors at lighter
loads.

The closed loop has three poles per code, one more than the specification's
description of the model. With T an integrator times one pole, fitted on the
loop run, the bandwidth came out 26 % low at every code, and the two-pole
forms that met the bandwidth did so only with T about 2 dB off the loop run
at 5 MHz (design notes, Section 6.1). The model's wake-up does not depend on
the code.

12. Blocks
==========

The macro is five leaf blocks, each an xschem schematic and a Magic Tcl
layout, joined by the hand-written SPICE level rumba_gain, whose instance
names are those of the drawn macro. Each block has its own sign-off
configuration with DRC, LVS and one row on the extracted block, and the macro
has one more with DRC, LVS, the LEF check and its gain row on Magic's full
extraction. The sizes and the extracted wiring capacitance below come from
those configurations in the run of make signoff on commit 4d7c821, the
macro's from the run of signoff/macro.toml on commit 18f03b0, where each
ended SIGNOFF PASS.

========== ================================================================ =============== ============
Block      Function                                                         Size (um)       Wiring (fF)
========== ================================================================ =============== ============
inbuf      two PMOS super-source followers, input common-mode sense         319.2 x 157.4   1749
srn        one side's switched rppd network and Rf (two instances)          187.8 x 81.7    1745
curamp     common-gate input stage, Z branch, second stage                  138.2 x 120.7   1084
cmfb       output and Z common-mode loops                                   113.9 x 36.2    246
bias       constant-gm generator with start-up and power-down               151.0 x 33.0    245
rumba_gain the whole macro, blocks and top-level wiring                     494.0 x 453.9   8397
========== ================================================================ =============== ============

The current amplifier's input device M1 is the same device as the buffer's
follower (240 um by 0.6 um) at nearly the same current, with its gate at
the input common mode, so the summing node sits 4 to 11 mV below the buffer
output (design notes, Section 7.3). The S sources and the X sinks are
degenerated by 400 and 600 ohm for lower noise. The local feedback device M3 absorbs the signal current, and its
mirror drives the high-impedance node Z, which the second stage turns into the
output voltage. Miller capacitors (0.49 pF) run from each output to its own Z
node through 1.86 kohm nulling resistors. The output common mode is trimmed through the PMOS loads, and the Z common
mode through the Z sources, each of which the CMFB can turn fully off or drive
well past its mirror current.

13. Verification
================

Every figure comes from ngspice with the kit's models, through the project's
sign-off command. The testbenches drive the inputs through 50 ohm per side,
load each output with 2 pF, take vocm from a source with 1 kohm of output
resistance, and apply code and enable edges of 2 ns. THD uses coherent sampling
(8 periods of 5 MHz at a fixed 0.25 ns step) with tight tolerances, and a
resistor-only deck with the same settings shows the numerical floor. The
testbenches are listed below.

============= ===============================================================
Testbench     What it measures
============= ===============================================================
function      en rises, then codes 0 to 9 are stepped, gain at 1 MHz per code
gain          gain at 1 MHz, every code, AC
bw            -3 dB bandwidth, every code, and its spread at 2 pF; passband
              peak and droop at 1 pF and 2 pF
thd_0db       THD at 5 MHz and 2 Vpp output, 0 dB code
thd_18db      THD at 5 MHz and 2 Vpp output, 18 dB code
thd_floor     THD of a resistor-only deck with the THD settings
noise         input-referred noise, 1 to 12 MHz, 18 dB code, .noise
wakeup        en rises from the power-down operating point, codes 0 and 9
power         active supply power, transient
pdown         supply current 10 us after en falls, tone and vocm applied
startup       supply current after a 1 us supply ramp from zero
loop          every loop gain: differential (ten codes at 2 pF, codes 0 and 9
              at 1 pF) with its gain margin and least abs(1 + T), output and
              Z common mode, buffer (ten codes) and input stage (codes 0 and
              9); the closed loop beside the buffer response times
              G T/(1 + T) at codes 0 and 9
latch         both outputs released from each rail
buffer        buffer output impedance, gain, trough margin, local loop
switch_arm    HD3 of each arm at codes 0 and 9, gain quantisation
amp_loop      current amplifier with ideal neighbours, loop gains, DC gain
amp_hd3       open-loop HD3 of the current amplifier
model         fits the Verilog-A model at the corner from transistor runs of
              the model_* testbenches, then runs the model through them
============= ===============================================================

The loops are measured with one voltage and one current injection at a break.
The common-mode loops break at vco and vcz, which the loop testbench's core
(the macro's reduced extraction with those nets cut between cmfb and
curamp's gates and Miller capacitors) brings out at both ends. The other
loops break at a series element inside a block, where unit currents into
both of its ends give the injections in Norton form.

14. Open items and release state
================================

The figures of this datasheet come from the run of make signoff on commit
4d7c821, which took 36 minutes on 8 cores beside other work. The
configurations of the five blocks and of the whole macro ended SIGNOFF PASS.
rumba_gain.toml ended SIGNOFF OPEN: its spec check passed 42 of 46 items,
and the four that failed are on the pending list: buffer_zout_hf (13.9 ohm
at ss_hot against the plan's 10 ohm), loop_distance (a least abs(1 + T) of
0.634 at ff_hot against 0.7), cl_excess (0.380 dB at ss_hot against 0.3 dB)
and noise_margin (14.0 nV/rtHz at ss_hot against 12.5). Its faults check
passed 2 of 3 and failed srn_r0_unit_count, whose runs give no value because
the reduced netlist does not match the patched schematic; srn's own LVS
catches that patch. A release allows nothing open, so no release was
attempted on the drawn macro.
