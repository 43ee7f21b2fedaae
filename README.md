# Rumba-Gain

Rumba-Gain is a fully differential programmable-gain amplifier hard macro for
the analog front end of a VDSL receiver, on IHP SG13G2 with sg13_hv devices. It
sits between the line interface and a 12-bit ADC, sets 0 to 18 dB in 2 dB steps
from a thermometer code, and keeps at least 40 MHz of bandwidth at every code
from 3.0 to 3.6 V and -40 to 85 C. A power-down pin turns every block off, and
the macro wakes up from a long power-down in under 360 ns.
It is delivered as a drawn hard macro, 494 um by 453.9 um, with its LEF
abstract, an xschem symbol and a Verilog port stub.

The amplifier is an inverting resistor-feedback PGA around a current amplifier
with a low input impedance. PMOS super-source-follower buffers drive a switched
rppd network whose PMOS switches sit at the virtual-ground summing nodes, so the
switch on-resistance is part of each input resistor and the fixed feedback
resistors keep the loop gain nearly constant over the codes.

```
            +--------+  ap  +-----------------+  sp  +--------------------+
  inp ----->| inbuf  |----->| srn (side p)    |----->|                    |--+--> outp
            |  SSF   |      | R0 + 9 segments |      |   curamp + cmfb    |  |
  inn ----->|  pair  |----->| srn (side n)    |----->|   (amp)            |--|--+--> outn
            +--------+  an  +-----------------+  sn  +--------------------+  |  |
               vcmi ------------------------------------^        ^ vocm      |  |
                               Rf: outn -> sp, outp -> sn  <---------------------+
  en --> bias (constant-gm, start-up, power-down) --> every block     g0..g8 --> srn
```

## Results

Run of `make signoff` on commit 4d7c821, 2026-12-24: every configuration in
`signoff/`, with `signoff/rumba_gain.toml` at the five corners tt, ss_cold,
ss_hot, ff_cold and ff_hot and its mismatch rows at tt on fixed seeds.
"Where" names the corner of the worst value. The configurations of the five
blocks and of the whole macro (DRC, LVS, LEF, one row each) ended SIGNOFF
PASS. rumba_gain.toml ended

```
SIGNOFF OPEN rumba_gain (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Its spec check passed 42 of 46 items. Every binding row of the
specification is met, and THD at both codes now meets the -70 dBc stretch
at every corner. Four rows stay unmet with their recorded attempts on the
pending list: the plan budgets `buffer_zout_hf` (13.9 ohm at ss_hot against
10 ohm) and `loop_distance` (0.634 at ff_hot against 0.7), and the project's
own rows `cl_excess` (0.380 dB at ss_hot against 0.3 dB) and `noise_margin`
(14.0 nV/rtHz at ss_hot against 12.5, beside the specification's 15). The
faults check passed 2 of 3 and failed `srn_r0_unit_count` (its runs give no
value on the drawn srn; srn's own LVS catches the same patch). The run took
36 minutes on 8 cores beside other work. The changes behind these figures,
and the loop margins they cost, are in the design notes, Section 7.

Every transistor-level row runs on the extraction of the whole drawn macro
(capacitance only, no wire resistance), the top-level wiring included, and
no estimated wire loads remain. The rows use the reduced copy of Magic's
netlist that `make reduced` writes (dummy units left out, fingers merged,
couplings under 1 fF moved to ground); the loop testbench's core keeps every
coupling, and the comparison with Magic's full netlist is in the design
notes, Section 5.2. The block testbenches (buffer, switch_arm, amp_loop,
amp_hd3) take each block's own extraction. The Status column is signoff's
own wording for a configuration of this kind.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transient, enable then codes 0 to 18 dB stepped, worst amplitude gain error at 1 MHz | at most 0.4 | 0.027822 | dB | tt | 0.027822 | 0.027822 | met |
| transient, enable then codes 0 to 18 dB stepped, worst amplitude gain error at 1 MHz | at most 0.4 | 0.03218 | dB | ss_cold | 0.020609 | 0.03218 | met |
| gain at 1 MHz against 2 dB x code, worst of the ten codes, no trim, extracted core | at most 0.4 | 0.032192 | dB | ss_cold | 0.020769 | 0.032192 | met |
| gain error at 1 MHz with device mismatch, worst of ten seeded samples | at most 0.4 | 0.0545 | dB | tt sample 7 | 0.016353 | 0.0545 | met |
| -3 dB bandwidth, lowest of the ten codes, 2 pF per output, extracted core | at least 40 | 86.07 | MHz | ss_hot | 86.07 | 128.53 | met |
| highest over lowest -3 dB bandwidth across the ten codes, extracted core | at most 1.25 | 1.0675 |  | ss_hot | 1.0346 | 1.0675 | met |
| THD at 5 MHz, 2 Vpp differential output, 0 dB code | at most -60 | -70.346 | dBc | ss_hot | -80.99 | -70.346 | met |
| THD at 5 MHz, 2 Vpp differential output, 18 dB code | at most -60 | -74.059 | dBc | ss_hot | -81.645 | -74.059 | met |
| THD at 5 MHz, 0 dB code, with device mismatch | at most -60 | -76.127 | dBc | tt sample 1 | -76.711 | -76.127 | met |
| input-referred noise, rms average over 1 to 12 MHz, 18 dB code, from .noise | at most 15 | 14.002 | nV/rtHz | ss_hot | 10.866 | 14.002 | met |
| enable edge to 5 MHz, 1 Vpp output amplitude within 1 % and output common mode within 10 mV of final | at most 1000 | 320.5 | ns | ss_cold | 150 | 320.5 | met |
| active supply power from a transient | at most 30 | 25.665 | mW | tt | 25.665 | 25.665 | met |
| supply current with enable low, from a transient | at most 2 | 0.015238 | uA | ff_hot | 0.015238 | 0.015238 | met |
| phase margin of the differential feedback loop, worst of the ten codes, 2 pF per output | at least 45 | 57.512 | deg | ff_hot | 57.512 | 59.943 | met |
| phase margin of the output common-mode feedback loop | at least 45 | 51.276 | deg | ff_cold | 51.276 | 59.822 | met |
| phase margin of the first-stage (Z node) common-mode feedback loop | at least 45 | 51.989 | deg | ff_hot | 51.989 | 58.293 | met |
| phase margin of the super-source-follower local loop, loaded by the 18 dB input network | at least 45 | 48.376 | deg | ff_cold | 48.376 | 54.993 | met |
| phase margin of the common-gate input stage local feedback loop | at least 45 | 80.118 | deg | ss_cold | 80.118 | 82.17 | met |
| bias current after supply ramps from zero state, over its value from a started state | at least 0.99, at most 1.01 | 1 |  | ff_hot | 1 | 1 | met |
| Verilog-A model against transistors, worst per-code -3 dB bandwidth error | at most 10 | 7.543 | % | ss_cold | 6.695 | 7.543 | met |
| thd_0db_stretch | at most -70 | -70.346 | dBc | ss_hot | -80.99 | -70.346 | met (stretch) |
| thd_18db_stretch | at most -70 | -74.059 | dBc | ss_hot | -81.645 | -74.059 | met (stretch) |
| wakeup_stretch | at most 300 | 320.5 | ns | ss_cold | 150 | 320.5 | missed (stretch) |
| input-referred noise as the noise row, 2.5 nV/rtHz under the specification's 15 | at most 12.5 | 14.002 | nV/rtHz | ss_hot | 10.866 | 14.002 | missed |
| THD of a resistor-only deck with the THD testbenches' sources, step and tolerances | at most -100 | -183.46 | dBc | tt | -183.46 | -183.46 | met |
| power-down supply current plus the current into each held pin, outputs at vdd/2 through 1 kohm, inputs at 0.9 V | at most 2 | 0.015653 | uA | ff_hot | 0.0049682 | 0.015653 | met |
| output common-mode and differential error 2 us after both outputs are released from each rail | at most 20 | 0.82543 | mV | ff_hot | 0.024868 | 0.82543 | met |
| inbuf output impedance at 1 MHz, 18 dB load removed | at most 2 | 1.0332 | ohm | ss_hot | 0.52516 | 1.0332 | met |
| inbuf output impedance at 100 MHz, 18 dB load removed | at most 10 | 13.906 | ohm | ss_hot | 7.0186 | 13.906 | missed |
| magnitude of the follower gain error, ap over inp at 1 MHz, 0 dB load, differential drive | at most 0.02 | 0.015892 | dB | ff_cold | 0.0090144 | 0.015892 | met |
| magnitude of the follower gain error, ap over inp at 1 MHz, 18 dB load, differential drive | at most 0.02 | 0.0080811 | dB | ff_cold | 0.0028175 | 0.0080811 | met |
| Vsd minus Vsd,sat of the follower at the 0.4 V input trough, 0 dB load, 5 MHz | at least 0.25 | 0.33538 | V | ff_hot | 0.33538 | 0.33538 | met |
| super-source-follower local loop phase margin, 18 dB network | at least 45 | 54.186 | deg | ff_cold | 54.186 | 62.75 | met |
| super-source-follower local loop phase margin, 0 dB network with nine open arms | at least 45 | 53.058 | deg | ff_cold | 53.058 | 60.445 | met |
| HD3 of the input-arm and Rf-arm currents at 5 MHz, codes 0 and 9, ideal virtual ground | at most -80 | -84.07 | dBc | ff_hot | -87.568 | -84.07 | met |
| Rf-arm over input-arm conductance at 1 MHz against 2 dB x code, worst of the ten codes | at most 0.05 | 0.016892 | dB | tt | 0.016892 | 0.016892 | met |
| differential loop phase margin of the current amplifier, worst of the 0 dB and 18 dB input resistors, 2 pF per output | at least 45 | 59.054 | deg | ss_hot | 59.054 | 65.694 | met |
| output common-mode loop phase margin, break at vco | at least 45 | 51.438 | deg | ff_cold | 51.438 | 62.112 | met |
| Z common-mode loop phase margin, break at vcz | at least 45 | 54.272 | deg | ff_hot | 54.272 | 59.698 | met |
| input-stage (M1, M3) loop phase margin across the M3 gate resistor, worst of the 0 dB and 18 dB input resistors | at least 45 | 71.115 | deg | ff_cold | 71.115 | 86.528 | met |
| DC differential loop gain with Rf = 4 kohm | at least 60 | 64.756 | dB | ff_hot | 64.756 | 80.057 | met |
| both outputs within 20 mV of vocm 2 us after release from near vdd and from near vss | at least 1 | 1 |  | tt | 1 | 1 | met |
| open-loop HD3 of the current amplifier, 1 V peak differential output at 5 MHz into Rf and 2 pF | at most -56 | -64.656 | dBc | ss_hot | -69.58 | -64.656 | met |
| closed-loop peak above the 1 MHz gain, worst of the ten codes at 1 pF and 2 pF per output | at most 0.5 | 0.42884 | dB | ff_hot | 0.15554 | 0.42884 | met |
| closed-loop droop below the 1 MHz gain up to 40 MHz, worst of the ten codes at 1 pF and 2 pF per output | at most 1 | 0.85546 | dB | ss_cold | 0.38562 | 0.85546 | met |
| gain margin of the differential loop, ten codes at 2 pF and codes 0 and 9 at 1 pF per output | at least 10 | 11.969 | dB | ff_hot | 11.969 | 12.727 | met |
| least abs(1 + T) of the differential loop, ten codes at 2 pF and codes 0 and 9 at 1 pF per output | at least 0.7 | 0.63448 |  | ff_hot | 0.63448 | 0.66252 | missed |
| closed loop over the buffer response times G T/(1 + T) up to 150 MHz, codes 0 and 9, 1 pF and 2 pF per output | at most 0.3 | 0.38011 | dB | ss_hot | 0.23147 | 0.38011 | missed |
| Verilog-A model against transistors, largest passband magnitude error from 1 to 40 MHz over the ten codes | at most 0.3 | 0.1508 | dB | ss_hot | 0.08272 | 0.1508 | met |

The model rows compare the Verilog-A model, fitted at each corner by the
`model` testbench from transistor runs of the extracted macro, with those
runs. The model's own figures, its records (two-tone IM3 with one transistor
anchor, THD against frequency and duty-cycled bursts) and their runs are in
the datasheet, Sections 6, 8 and 11.

Rows that are not met are listed in `signoff/pending`, which every CI run
prints.

## Commands

Both commands do all of their own set-up on a fresh machine with the EDA tools
and the kit installed (they install the Python packages and netlist the
schematics).

| Command | What it does |
|---|---|
| `make signoff` | runs the sign-off on every configuration in `signoff/` and prints its table |
| `make test` | runs the measurement-code tests (pytest), then the whole sign-off |
| `make layout` | builds the drawn blocks and the macro from `layout/*.tcl` into `build/layout`, with the macro's LEF |
| `make reduced` | writes the reduced netlists of the whole macro and of srn that the rows simulate, and the loop testbench's core (`rumba/reduce.py`), from Magic's extraction |
| `make layout-plots` | writes `doc/layout_*.png` from the extracted GDS views |
| `make model` | compiles `model/rumba_gain.va` with OpenVAF into `build/model/rumba_gain.osdi` |
| `make records` | fits the model at tt and ss_hot, then writes the IM3, THD and burst records (`make im3`, `make thd`, `make burst`) into `doc/` (outside CI) |
| `make im3-anchor` | one transistor two-tone run of the extracted core at tt, code 0, beside the IM3 record (outside CI) |
| `make headroom` | least Vds - Vdsat of every device over a 2 Vpp cycle, at the corners and range crossings (outside CI; `EXTRACTED=1` on the drawn views) |
| `make crossings` | block testbenches at the range crossings (outside CI; `EXTRACTED=1` on the drawn views, after `make extracted`) |
| `make noise-table` | the ten largest input-referred noise contributors at ss_hot, 18 dB code, from the `.noise` run (outside CI; `EXTRACTED=1` on the drawn macro) |

CI runs `bash .ci/run`, which installs the Debian packages it needs and then
calls `make test`.

The project needs the `signoff` command, the project's sign-off tool, on the
PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf blocks as xschem schematics (inbuf, srn, curamp, cmfb, bias) and the macro's symbol (`rumba_gain.sym`) |
| `layout/` | Magic Tcl scripts of the five drawn blocks and of the macro top level, which also writes the LEF |
| `lef/` | the macro's LEF abstract, generated by `layout/rumba_gain.tcl` and checked against the one just built |
| `verilog/` | port stub of the macro for integration |
| `spice/` | hand-written levels above them (amp, rumba_gain) |
| `model/` | Verilog-A model of the macro, for OpenVAF |
| `benches/` | ngspice testbenches, one for each sign-off bench |
| `rumba/` | measurement code used by the testbench post scripts (THD, bandwidth, wake-up, tone gain), the reduction of the extracted netlists of srn and the whole macro, the model fit (`model.py`) and records (`records.py`), the headroom and crossing runners and the noise contributor table |
| `tests/` | pytest tests of the measurement and fitting code, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, and the model records with their plots |
