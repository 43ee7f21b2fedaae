# Rumba-Gain

Rumba-Gain is a fully differential programmable-gain amplifier hard macro for
the analog front end of a VDSL receiver, on IHP SG13G2 with sg13_hv devices. It
sits between the line interface and a 12-bit ADC, sets 0 to 18 dB in 2 dB steps
from a thermometer code, and keeps at least 40 MHz of bandwidth at every code
from 3.0 to 3.6 V and -40 to 85 C. A power-down pin turns every block off, and
the macro wakes up from a long power-down in under 350 ns.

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

Release attempt of 2026-12-24 on commit b571fa9, `signoff run
signoff/rumba_gain.toml --release` at the five corners tt, ss_cold, ss_hot,
ff_cold and ff_hot, with mismatch rows at tt on fixed seeds. "Where" names
the corner of the worst value. Its last line was

```
SIGNOFF FAIL rumba_gain (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

because a release allows no open item, and three stand on the pending list.
The spec check passed 43 of 45 items and failed two budgets of the plan:
`buffer_zout_hf` (11.92 ohm at ss_hot against 10 ohm) and `loop_distance`
(a least abs(1 + T) of 0.635 at ff_hot against 0.7), each with its recorded
attempts. The faults check passed 2 of 3 and failed `srn_r0_unit_count` (its
runs give no value on the drawn srn; srn's own LVS catches the same patch).
Without `--release` the same state ends SIGNOFF OPEN, as CI shows. The locked
limits mark neither row out of reach, so both stop a release until the
circuit meets them. curamp, cmfb and srn were not part of this run; they end
SIGNOFF PASS in CI. The run took 26.7 minutes on 8 cores.

The three drawn blocks are simulated from their extracted layouts
(capacitance only, no wire resistance): curamp and cmfb from Magic's
netlists, and srn from the reduced copy of Magic's netlist that `make
reduced` writes (dummy units left out, switch fingers merged, coupling under
1 fF moved to ground; design notes, Sections 2.10 and 5). inbuf and bias are
simulated from their schematics, and the nets between blocks keep their
estimated wire loads. The Status column is signoff's own wording for this
kind of configuration, which prints "on the schematic" for every
transistor-level row; the netlist each block came from is the one named here.

The closed-loop response is flat to within the passband rows at every code
and corner, with 1 pF and 2 pF per output: it peaks at most 0.39 dB above its
1 MHz gain (ff_hot) and droops at most 0.86 dB up to 40 MHz (ss_hot). The
differential loop crosses over near 55 MHz at tt with at least 11.8 dB of
gain margin, and the closed loop stays within 0.13 dB of the buffer response
times G T/(1 + T) up to 150 MHz (`loop` testbench, `cl_excess_db`). From the
inputs, with the buffer's own peaking left in, that excess is 0.48 dB at
most (`cl_excess_inp_db`, ss_hot).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transient, enable then codes 0 to 18 dB stepped, worst amplitude gain error at 1 MHz | at most 0.4 | 0.026921 | dB | tt | 0.026921 | 0.026921 | met on the schematic |
| transient, enable then codes 0 to 18 dB stepped, worst amplitude gain error at 1 MHz | at most 0.4 | 0.032076 | dB | ss_cold | 0.020914 | 0.032076 | met on the schematic |
| gain at 1 MHz against 2 dB x code, worst of the ten codes, no trim, extracted core | at most 0.4 | 0.032098 | dB | ss_cold | 0.020933 | 0.032098 | met on the schematic |
| gain error at 1 MHz with device mismatch, worst of ten seeded samples | at most 0.4 | 0.041252 | dB | tt sample 10 | 0.014544 | 0.041252 | met on the schematic |
| -3 dB bandwidth, lowest of the ten codes, 2 pF per output, extracted core | at least 40 | 87.23 | MHz | ss_hot | 87.23 | 129.27 | met on the schematic |
| highest over lowest -3 dB bandwidth across the ten codes, extracted core | at most 1.25 | 1.053 |  | ff_hot | 1.0332 | 1.053 | met on the schematic |
| THD at 5 MHz, 2 Vpp differential output, 0 dB code | at most -60 | -66.628 | dBc | ss_hot | -76.425 | -66.628 | met on the schematic |
| THD at 5 MHz, 2 Vpp differential output, 18 dB code | at most -60 | -74.284 | dBc | ss_hot | -81.688 | -74.284 | met on the schematic |
| THD at 5 MHz, 0 dB code, with device mismatch | at most -60 | -71.752 | dBc | tt sample 4 | -72.113 | -71.752 | met on the schematic |
| input-referred noise, rms average over 1 to 12 MHz, 18 dB code, from .noise | at most 15 | 14.231 | nV/rtHz | ss_hot | 10.892 | 14.231 | met on the schematic |
| enable edge to 5 MHz, 1 Vpp output amplitude within 1 % and output common mode within 10 mV of final | at most 1000 | 343 | ns | ss_cold | 136 | 343 | met on the schematic |
| active supply power from a transient | at most 30 | 25.118 | mW | tt | 25.118 | 25.118 | met on the schematic |
| supply current with enable low, from a transient | at most 2 | 0.019499 | uA | ff_hot | 0.019499 | 0.019499 | met on the schematic |
| phase margin of the differential feedback loop, worst of the ten codes, 2 pF per output | at least 45 | 57.525 | deg | ff_hot | 57.525 | 59.567 | met on the schematic |
| phase margin of the output common-mode feedback loop | at least 45 | 51.555 | deg | ff_cold | 51.555 | 60.605 | met on the schematic |
| phase margin of the first-stage (Z node) common-mode feedback loop | at least 45 | 51.932 | deg | ff_hot | 51.932 | 59.575 | met on the schematic |
| phase margin of the super-source-follower local loop, loaded by the 18 dB input network | at least 45 | 49.828 | deg | ff_cold | 49.828 | 56.116 | met on the schematic |
| phase margin of the common-gate input stage local feedback loop | at least 45 | 76.256 | deg | ss_cold | 76.256 | 79.727 | met on the schematic |
| bias current after supply ramps from zero state, over its value from a started state | at least 0.99, at most 1.01 | 1 |  | ss_hot | 1 | 1 | met on the schematic |
| Verilog-A model against transistors, worst per-code -3 dB bandwidth error | at most 10 | 7.04 | % | ss_cold | 6.191 | 7.04 | met on the schematic |
| thd_0db_stretch | at most -70 | -66.628 | dBc | ss_hot | -76.425 | -66.628 | missed on the schematic (stretch) |
| thd_18db_stretch | at most -70 | -74.284 | dBc | ss_hot | -81.688 | -74.284 | met on the schematic (stretch) |
| wakeup_stretch | at most 300 | 343 | ns | ss_cold | 136 | 343 | missed on the schematic (stretch) |
| THD of a resistor-only deck with the THD testbenches' sources, step and tolerances | at most -100 | -183.46 | dBc | tt | -183.46 | -183.46 | met |
| power-down supply current plus the current into each held pin, outputs at vdd/2 through 1 kohm, inputs at 0.9 V | at most 2 | 0.019907 | uA | ff_hot | 0.0056151 | 0.019907 | met on the schematic |
| output common-mode and differential error 2 us after both outputs are released from each rail | at most 20 | 0.95111 | mV | ff_hot | 0.052883 | 0.95111 | met on the schematic |
| inbuf output impedance at 1 MHz, 18 dB load removed | at most 2 | 1.3624 | ohm | ss_hot | 0.7213 | 1.3624 | met on the schematic |
| inbuf output impedance at 100 MHz, 18 dB load removed | at most 10 | 11.919 | ohm | ss_hot | 6.2016 | 11.919 | missed on the schematic |
| magnitude of the follower gain error, ap over inp at 1 MHz, 0 dB load, differential drive | at most 0.02 | 0.016214 | dB | ff_cold | 0.0060394 | 0.016214 | met on the schematic |
| magnitude of the follower gain error, ap over inp at 1 MHz, 18 dB load, differential drive | at most 0.02 | 0.012822 | dB | ss_hot | 0.00095999 | 0.012822 | met on the schematic |
| Vsd minus Vsd,sat of the follower at the 0.4 V input trough, 0 dB load, 5 MHz | at least 0.25 | 0.27285 | V | ff_hot | 0.27285 | 0.27285 | met on the schematic |
| super-source-follower local loop phase margin, 18 dB network | at least 45 | 57.258 | deg | ff_cold | 57.258 | 65.721 | met on the schematic |
| super-source-follower local loop phase margin, 0 dB network with nine open arms | at least 45 | 56.288 | deg | ff_cold | 56.288 | 63.802 | met on the schematic |
| HD3 of the input-arm and Rf-arm currents at 5 MHz, codes 0 and 9, ideal virtual ground | at most -80 | -82.657 | dBc | ff_hot | -86.287 | -82.657 | met on the schematic |
| Rf-arm over input-arm conductance at 1 MHz against 2 dB x code, worst of the ten codes | at most 0.05 | 0.01689 | dB | tt | 0.01689 | 0.01689 | met on the schematic |
| differential loop phase margin of the current amplifier, worst of the 0 dB and 18 dB input resistors, 2 pF per output | at least 45 | 57.937 | deg | ff_hot | 57.937 | 65.671 | met |
| output common-mode loop phase margin, break at vco | at least 45 | 50.829 | deg | ff_cold | 50.829 | 62.107 | met |
| Z common-mode loop phase margin, break at vcz | at least 45 | 52.494 | deg | ff_hot | 52.494 | 59.803 | met |
| input-stage (M1, M3) loop phase margin across the M3 gate resistor, worst of the 0 dB and 18 dB input resistors | at least 45 | 73.619 | deg | ff_cold | 73.619 | 88.721 | met |
| DC differential loop gain with Rf = 4 kohm | at least 60 | 66.243 | dB | ff_hot | 66.243 | 79.605 | met |
| both outputs within 20 mV of vocm 2 us after release from near vdd and from near vss | at least 1 | 1 |  | tt | 1 | 1 | met |
| open-loop HD3 of the current amplifier, 1 V peak differential output at 5 MHz into Rf and 2 pF | at most -56 | -64.562 | dBc | ss_hot | -69.65 | -64.562 | met |
| closed-loop peak above the 1 MHz gain, worst of the ten codes at 1 pF and 2 pF per output | at most 0.5 | 0.39133 | dB | ff_hot | 0.17139 | 0.39133 | met on the schematic |
| closed-loop droop below the 1 MHz gain up to 40 MHz, worst of the ten codes at 1 pF and 2 pF per output | at most 1 | 0.8645 | dB | ss_hot | 0.39536 | 0.8645 | met on the schematic |
| gain margin of the differential loop, ten codes at 2 pF and codes 0 and 9 at 1 pF per output | at least 10 | 11.778 | dB | ff_cold | 11.778 | 12.878 | met on the schematic |
| least abs(1 + T) of the differential loop, ten codes at 2 pF and codes 0 and 9 at 1 pF per output | at least 0.7 | 0.63543 |  | ff_hot | 0.63543 | 0.66179 | missed on the schematic |
| closed loop over the buffer response times G T/(1 + T) up to 150 MHz, codes 0 and 9, 1 pF and 2 pF per output | at most 0.3 | 0.1268 | dB | ss_hot | 0.069554 | 0.1268 | met on the schematic |
| Verilog-A model against transistors, largest passband magnitude error from 1 to 40 MHz over the ten codes | at most 0.3 | 0.1318 | dB | ss_hot | 0.07625 | 0.1318 | met on the schematic |

The model rows compare the Verilog-A model, fitted at each corner by the
`model` testbench from transistor runs of the extracted core, with those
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
| `rumba/` | measurement code used by the testbench post scripts (THD, bandwidth, wake-up, tone gain), the reduction of the extracted netlists of srn and the whole macro, the model fit (`model.py`) and records (`records.py`), and the headroom and crossing runners |
| `tests/` | pytest tests of the measurement and fitting code, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, and the model records with their plots |
