.. ------------------------------------------------------------------------------
.. design_review.rst   Rumba-Gain plan review findings and their cover
.. ------------------------------------------------------------------------------

=========================
Rumba-Gain design review
=========================

1. Scope
========

The plan was reviewed before any circuit existed, against the specification
and the plan alone. Each fault below was shown with a worked case, fixed in the
plan, and is covered by a testbench or a row of the sign-off configuration.
Later cases found in the plan are listed in Section 3, and the reviews of the
landed design in Sections 4 and 5, with the same columns.
No limit of the specification was eased. The figures in the failing cases are
hand computations on the plan, not simulation results. The runs that cover
each case are named in the last column.

2. Findings of the first review
===============================

The table gives each failing case, its severity, the fix, and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only the Rf switch carries DC current, (vocm - VS)/Rf, up to 100 uA
       at ss_cold. Its incremental on-resistance rises, so equal-fraction
       cancellation fails: +0.49 dB at every code at ss_cold with f = 25 %.
     - serious
     - f about 8 % at tt and under 10 % at every corner.
     - ``gain_error`` row, ten codes, every corner. Rf switch DC drop in
       the design notes, Section 1.3.
   * - 2
     - Switch width set at ss and 3.0 V. The overdrive is lowest at 3.6 V on
       the fast corners, where the Rf arm's HD3 at 18 dB is not cancelled.
     - serious
     - Each arm sized for -80 dBc at ff_hot and ff_cold, 18 dB code.
     - ``switch_arm`` testbench, row ``switch_arm_hd3`` at ff_hot and
       ff_cold. ``thd_18db`` row.
   * - 3
     - Power-down reached only the bias lines. vco, vcz and the first stage
       stayed live, so about 0.5 mA per side flowed through Rf.
     - serious
     - en reaches every block. vco and vcz go to vdd, the gates of M3, its
       mirror and the buffer shunt device go to vss.
     - ``pd_current`` row from a transient with tone and vocm applied, 10 us
       after en falls. ``wakeup`` starts from that state.
   * - 4
     - The Rf DC current flows through M3 and its mirror into Z. A vcz share
       smaller than -36 % to +16 % of the Z source pins Z to a rail.
     - serious
     - vcz controls the whole Z source.
     - ``loop`` testbench prints the Z common mode. ``pm_z_common_mode`` and
       ``function`` rows at every corner.
   * - 5
     - The THD budget credited 22 dB of loop gain at 5 MHz, but HD3 is
       suppressed by the loop gain at 15 MHz (11.6 dB at ss_hot).
     - serious
     - Open-loop amplifier HD3 at most -56 dBc at 1 V peak differential,
       5 MHz, into Rf and 2 pF, at ss_hot and ss_cold.
     - ``amp_hd3`` testbench and row at ss_hot and ss_cold. ``thd_0db`` and
       ``thd_18db`` rows.
   * - 6
     - The input-stage local loop could not reach 25 ohm at 100 MHz with 45
       deg of margin while M1 carried 0.2 mA.
     - serious
     - M1 at 0.6 mA. Input impedance budget 100 ohm at 100 MHz.
     - ``pm_input_stage`` row, worst of codes 0 and 9. ``bandwidth_spread``
       row.
   * - 7
     - At the 0 dB code the input trough is 0.4 V, and the follower drain is
       pinned by the shunt gate, leaving 0.09 V of saturation margin at
       ff_hot.
     - serious
     - Shunt device under 0.12 V of overdrive at peak current at ff_hot.
       The trough keeps 0.25 V of margin.
     - ``buffer`` testbench, row ``buffer_trough_margin`` at ff_hot.
       ``thd_0db`` row at ff_hot.
   * - 8
     - Rf and the Miller capacitor ran from the same output to the same
       side, so the Miller capacitor saw a non-inverting gain.
     - fatal
     - Rf crosses to the opposite side. The Miller capacitor stays on its own
       side.
     - ``pm_differential`` and ``function_typical`` rows.
   * - 9
     - Buffer output impedance, follower gain, the Z branch current and the
       noise of M1 and the source were missing from the budgets.
     - minor
     - Output impedance at most 2 ohm at 1 MHz. Power and noise tables
       redone.
     - ``gain_error``, ``power`` and ``noise`` rows. ``buffer_zout`` row.

3. Cases from the second review
===============================

Two more cases were found by reading the plan. Both held for the plan as
written, and both are covered as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Crossed Rf is positive feedback for the common mode. With both outputs
       near vdd each Rf feeds about 0.36 mA into S, and a Z source or output
       load that vcz and vco control only in part cannot pull the outputs
       back, so the amplifier stays latched high.
     - serious
     - vco turns the output loads fully off, and vcz drives the Z sources past
       the mirror current with both outputs at vdd.
     - ``latch`` testbench, row ``latch_release`` at every corner: both
       outputs released from each rail must return to vocm.
   * - 11
     - The buffer loop was judged with the 18 dB network only. At the 0 dB
       code the network adds less conductance and nine open arms hang on the
       output, so the margin is lowest there.
     - serious
     - The buffer loop is measured at all ten codes with the open arms in
       place.
     - ``loop`` testbench, ``pm_buffer`` row as the worst of the ten codes.

4. Review of the landed design
==============================

The landed macro was reviewed as at a design review. Its netlists, testbenches,
measurement code and documents were read, and short runs of its own schematic
netlists confirmed each case. No limit was eased. The table gives each case
with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - In power-down an output held at vocm drives current through Rf, the
       always-on switch MF, S and M1 (vcmi floating near 0 V) into the
       power-down pull-down of the M3 gate: about 70 uA per side at tt and
       117 uA at ff_hot, against the 2 uA limit. The ``pdown`` testbench
       leaves the outputs on 2 pF and reads only the supply, so it missed
       the path.
     - serious
     - MF and M0 take their gate from an inverter on en inside srn, so they
       open in power-down. A PMOS holds vcmi at vdd in power-down, which
       keeps M1 off whatever S does.
     - ``pdown_held`` testbench, row ``pd_current_held`` at every corner:
       supply current plus the current into each held pin, outputs at vdd/2
       through 1 kohm, inputs at 0.9 V, 10 us after en falls.
   * - 13
     - The buffer testbench fed inbuf a fixed 50 uA, while the bias line
       carries 37 to 66 uA over the corners. At the real ff_hot current the
       follower-sink cascode sat out of saturation, and the follower gain
       error with the 18 dB load was 0.027 dB against the 0.02 dB budget.
     - serious
     - The testbench takes its bias from the bias cell. The cascode, its
       bias diode, the sinks and their reference were resized (Section 2.8
       of the design notes).
     - ``buffer`` rows from the corrected testbench, with the new row
       ``buffer_gain_18db``.
   * - 14
     - Over a 2 Vpp, 5 MHz cycle at the 0 dB code, several devices left
       saturation inside the specification's ranges: the cmfb tail (-96 mV
       at ss transistors with bcs resistors), the curamp vcp bias device
       (-221 mV there), and the inbuf trim mirror (-12 mV at ss_cold).
     - serious at the crossings
     - At least 50 mV of Vds - Vdsat over the cycle for every device in the
       signal path and the bias lines, at the five corners and the
       crossings (Section 2.9 of the design notes).
     - ``make headroom``, which prints the worst device and its margin at
       each corner and crossing, codes 0 and 9.
   * - 15
     - The closed-loop response droops about 1.1 dB at 30 MHz and 1.5 dB at
       50 MHz and then peaks near 120 MHz, because the differential loop
       crosses over near 80 MHz with only about 1.9 of loop gain at 30 MHz.
       The -3 dB figure is carried by the peak.
     - minor
     - The droop and the peak are printed and stated beside the bandwidth.
       A loop with more in-band gain is left for a later revision.
     - ``bw`` testbench figures ``droop_max_db`` and ``peak_max_db``,
       datasheet Section 4.

5. Review of the drawn core and the model
=========================================

The macro with curamp, cmfb and srn drawn and extracted and the Verilog-A
model fitted was reviewed as at a design review. Its netlists, layout
scripts, testbenches, model and documents were read, and AC, .noise and
transient runs of its own extracted netlists confirmed each case. No limit
was eased. The table gives each case with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The closed loop peaked 2.85 dB above its 1 MHz gain at code 0 (tt)
       and 3.56 dB with 1 pF per output, while the differential margin row
       read 61 to 66 deg. T was an integrator times a pole pair near 166 MHz
       with Q 1.26: 8.4 dB of gain margin and a least abs(1 + T) of 0.52.
     - serious
     - Nulling resistor 1.86 kohm, Miller capacitor 0.49 pF, degeneration
       165 ohm and Z common-mode Miller capacitor 0.25 pF (design notes,
       Section 2.13). Peak at most 0.39 dB, droop at most 0.86 dB, gain
       margin at least 11.8 dB at the five corners. The least abs(1 + T)
       stays at 0.64 against the plan's 0.7 and is on the pending list.
     - ``bw`` testbench at 1 pF and 2 pF, rows ``passband_peak`` and
       ``passband_droop``; ``loop`` testbench, rows ``gm_differential`` and
       ``loop_distance``, every corner.
   * - 17
     - In the drawn srn the switch-node straps mid1 to mid9 coupled 77 fF in
       all to s from the interleaved switch fingers. At code 0 every segment
       is off, so the input reached S outside the loop, and the closed loop
       exceeded the loop's own prediction by 1.6 dB below 150 MHz (schematic:
       within 0.07 dB). Fifteen inner dummy units floated.
     - serious
     - s and mid vias at opposite ends of each finger, a vss line over every
       gate, vss shield tracks beside R0, Rf and between a and o, every dummy
       tied to vss (design notes, Section 2.11). The mid straps now couple
       4.5 fF to s.
     - ``loop`` testbench runs the closed loop beside the buffer response
       times G T/(1 + T) in one deck, codes 0 and 9, 1 pF and 2 pF, row
       ``cl_excess`` at every corner; the excess from the inputs is printed
       beside it.
   * - 18
     - The wake-up testbench started from the active operating point and held
       power-down for 10 us, so the outputs were near vocm when en rose. From
       the power-down operating point, the state after a long power-down, the
       wake-up at ss_cold took 291 ns at code 0 and 217 ns at code 9 against
       the signed-off 189 ns. The notes called 292.5 ns over the 300 ns
       stretch; it is under it.
     - minor
     - The testbench starts from the power-down operating point, en low from
       time zero, and runs codes 0 and 9 (design notes, Section 2.12).
     - ``wakeup`` and ``wakeup_stretch`` rows, worst of codes 0 and 9, every
       corner.
   * - 19
     - The model's fitted poles implied a loop gain about 8 dB over the
       circuit's in band (28.6 against 20.1 dB at 5 MHz, tt). The model was
       flat at 30 MHz where the circuit drooped 0.86 dB, its passband differed
       by up to 1.78 dB from 1 to 40 MHz, its cubic term was split with its
       own 1 + T, and in power-down it drove its outputs where the circuit's
       float.
     - serious for the model's users
     - The loop gain is fitted from a transistor loop run at the same corner
       (an integrator times a damped pole pair, so three closed-loop poles),
       the closed loop built as G T/(1 + T), the cubic term divided by the
       fitted 1 + T at the third harmonic, and the outputs float in
       power-down (design notes, Section 6). Passband error at most 0.13 dB
       and bandwidth error at most 7.0 % at the five corners.
     - ``model`` testbench, row ``model_passband`` (passband magnitude error
       from 1 to 40 MHz) beside ``model_bandwidth``, every corner; one
       transistor two-tone run beside the IM3 record.
   * - 20
     - The datasheet gave 85 MHz and the passband for loads up to 2 pF.
       Lighter loads roll off earlier.
     - minor
     - Bandwidth stated at 2 pF, passband at 1 to 2 pF.
     - ``bw`` testbench at 1 and 2 pF.
