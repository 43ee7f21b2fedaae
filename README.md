# Rumba-Gain

Rumba-Gain is a fully differential programmable-gain amplifier hard macro for
the analog front end of a VDSL receiver, on IHP SG13G2 with sg13_hv devices. It
sits between the line interface and a 12-bit ADC, sets 0 to 18 dB in 2 dB steps
from a thermometer code, and keeps at least 40 MHz of bandwidth at every code
from 3.0 to 3.6 V and -40 to 85 C. A power-down pin turns every block off, and
the macro wakes up in well under 1 us.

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

The blocks curamp, cmfb and srn are now drawn as Magic Tcl scripts in
`layout/`, each with its own sign-off configuration (DRC, LVS and a block row
on the extracted layout). The macro's rows are simulated with curamp and cmfb
extracted (capacitance only). srn stays on the schematic in the macro rows for
now, because its extracted netlist slows the sign-off past the CI time, and it
is on the pending list. The table below is still the sign-off
table of the earlier run named in its caption, on the schematic netlists. The
table of the extracted core is the one that `make signoff` prints, and the
changes since that run (power-down with held pins, the buffer sink stack, the
saturation margins at the range crossings) are described in the design notes,
Sections 2.7 to 2.9 and 4.

The closed-loop response is not flat up to the -3 dB point. A `bw` testbench
run at tt with curamp and cmfb extracted and srn on the schematic
(`signoff sim`, before srn was drawn) printed a worst droop of 1.28 dB below
the 1 MHz gain up to 40 MHz (code 0) and a peak of 2.29 dB above it (code 9),
beside a lowest bandwidth of 150.7 MHz. Every `bw` run prints both figures as
`droop_max_db` and `peak_max_db`.

Sign-off run of 2026-12-23 on commit 25086b6 (`make signoff`, verdict SIGNOFF OPEN), schematic netlists with estimated wire loads at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot; mismatch rows at tt with fixed seeds. "Where" names the corner of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transient, enable then codes 0 to 18 dB stepped, worst amplitude gain error at 1 MHz | at most 0.4 | 0.018034 | dB | tt | 0.018034 | 0.018034 | met on the schematic |
| transient, enable then codes 0 to 18 dB stepped, worst amplitude gain error at 1 MHz | at most 0.4 | 0.045073 | dB | ff_hot | 0.017011 | 0.045073 | met on the schematic |
| gain at 1 MHz against 2 dB x code, worst of the ten codes, no trim, extracted core | at most 0.4 | 0.045546 | dB | ff_hot | 0.017069 | 0.045546 | met on the schematic |
| gain error at 1 MHz with device mismatch, worst of ten seeded samples | at most 0.4 | 0.05664 | dB | tt sample 6 | 0.01349 | 0.05664 | met on the schematic |
| -3 dB bandwidth, lowest of the ten codes, 2 pF per output, extracted core | at least 40 | 133.25 | MHz | ss_hot | 133.25 | 186.7 | met on the schematic |
| highest over lowest -3 dB bandwidth across the ten codes, extracted core | at most 1.25 | 1.0844 |  | ss_hot | 1.0434 | 1.0844 | met on the schematic |
| THD at 5 MHz, 2 Vpp differential output, 0 dB code | at most -60 | -66.666 | dBc | ff_hot | -76.838 | -66.666 | met on the schematic |
| THD at 5 MHz, 2 Vpp differential output, 18 dB code | at most -60 | -75.112 | dBc | ss_hot | -82.605 | -75.112 | met on the schematic |
| THD at 5 MHz, 0 dB code, with device mismatch | at most -60 | -71.917 | dBc | tt sample 1 | -72.204 | -71.917 | met on the schematic |
| input-referred noise, rms average over 1 to 12 MHz, 18 dB code, from .noise | at most 15 | 14.47 | nV/rtHz | ss_hot | 11.207 | 14.47 | met on the schematic |
| enable edge to 5 MHz, 1 Vpp output amplitude within 1 % and output common mode within 10 mV of final | at most 1000 | 184.5 | ns | ss_hot | 106 | 184.5 | met on the schematic |
| active supply power from a transient | at most 30 | 24.748 | mW | tt | 24.748 | 24.748 | met on the schematic |
| supply current with enable low, from a transient | at most 2 | 0.019204 | uA | ff_hot | 0.019204 | 0.019204 | met on the schematic |
| phase margin of the differential feedback loop, worst of the ten codes, 2 pF per output | at least 45 | 61.362 | deg | ff_cold | 61.362 | 64.236 | met on the schematic |
| phase margin of the output common-mode feedback loop | at least 45 | 68.615 | deg | ff_cold | 68.615 | 75.594 | met on the schematic |
| phase margin of the first-stage (Z node) common-mode feedback loop | at least 45 | 54.792 | deg | ff_cold | 54.792 | 60.91 | met on the schematic |
| phase margin of the super-source-follower local loop, loaded by the 18 dB input network | at least 45 | 47.404 | deg | ff_cold | 47.404 | 56.116 | met on the schematic |
| phase margin of the common-gate input stage local feedback loop | at least 45 | 70.978 | deg | ss_cold | 70.978 | 74.245 | met on the schematic |
| bias current after supply ramps from zero state, over its value from a started state | at least 0.99, at most 1.01 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| Verilog-A model against transistors, worst per-code -3 dB bandwidth error | at most 10 |  | % |  |  |  | not measured |
| thd_0db_stretch | at most -70 | -66.666 | dBc | ff_hot | -76.838 | -66.666 | missed on the schematic (stretch) |
| thd_18db_stretch | at most -70 | -75.112 | dBc | ss_hot | -82.605 | -75.112 | met on the schematic (stretch) |
| wakeup_stretch | at most 300 | 184.5 | ns | ss_hot | 106 | 184.5 | met on the schematic (stretch) |
| THD of a resistor-only deck with the THD testbenches' sources, step and tolerances | at most -100 | -183.46 | dBc | tt | -183.46 | -183.46 | met |
| output common-mode and differential error 2 us after both outputs are released from each rail | at most 20 | 0.92723 | mV | ff_hot | 0.20193 | 0.92723 | met on the schematic |
| inbuf output impedance at 1 MHz, 18 dB load removed | at most 2 | 1.4998 | ohm | ff_hot | 0.80114 | 1.4998 | met on the schematic |
| inbuf output impedance at 100 MHz, 18 dB load removed | at most 10 | 10.8 | ohm | ss_hot | 5.7371 | 10.8 | missed on the schematic |
| magnitude of the follower gain error, ap over inp at 1 MHz, 0 dB load, differential drive | at most 0.02 | 0.011384 | dB | ff_hot | 6.0392e-05 | 0.011384 | met on the schematic |
| Vsd minus Vsd,sat of the follower at the 0.4 V input trough, 0 dB load, 5 MHz | at least 0.25 | 0.25761 | V | ff_hot | 0.25761 | 0.25761 | met on the schematic |
| super-source-follower local loop phase margin, 18 dB network | at least 45 | 55.527 | deg | ff_cold | 55.527 | 64.405 | met on the schematic |
| super-source-follower local loop phase margin, 0 dB network with nine open arms | at least 45 | 54.637 | deg | ff_cold | 54.637 | 62.675 | met on the schematic |
| HD3 of the input-arm and Rf-arm currents at 5 MHz, codes 0 and 9, ideal virtual ground | at most -80 | -82.488 | dBc | ff_hot | -86.106 | -82.488 | met on the schematic |
| Rf-arm over input-arm conductance at 1 MHz against 2 dB x code, worst of the ten codes | at most 0.05 | 0.017326 | dB | tt | 0.017326 | 0.017326 | met on the schematic |
| differential loop phase margin of the current amplifier, worst of the 0 dB and 18 dB input resistors, 2 pF per output | at least 45 | 60.403 | deg | ss_hot | 60.403 | 71.095 | met on the schematic |
| output common-mode loop phase margin, break at vco | at least 45 | 67.289 | deg | ff_cold | 67.289 | 75.906 | met on the schematic |
| Z common-mode loop phase margin, break at vcz | at least 45 | 54.65 | deg | ff_hot | 54.65 | 61.533 | met on the schematic |
| input-stage (M1, M3) loop phase margin across the M3 gate resistor, worst of the 0 dB and 18 dB input resistors | at least 45 | 73.851 | deg | ff_cold | 73.851 | 83.022 | met on the schematic |
| DC differential loop gain with Rf = 4 kohm | at least 60 | 61.996 | dB | ff_hot | 61.996 | 78.185 | met on the schematic |
| both outputs within 20 mV of vocm 2 us after release from near vdd and from near vss | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| open-loop HD3 of the current amplifier, 1 V peak differential output at 5 MHz into Rf and 2 pF | at most -56 | -65.14 | dBc | ss_hot | -71.335 | -65.14 | met on the schematic |

Rows that are not met, and parts that are not built yet, are listed in
`signoff/pending`, which every CI run prints.

## Commands

Both commands do all of their own set-up on a fresh machine with the EDA tools
and the kit installed (they install the Python packages and netlist the
schematics).

| Command | What it does |
|---|---|
| `make signoff` | runs the sign-off on every configuration in `signoff/` and prints its table |
| `make test` | runs the measurement-code tests (pytest), then the whole sign-off |
| `make layout` | builds the drawn blocks from `layout/*.tcl` into `build/layout` |
| `make layout-plots` | writes `doc/layout_*.png` from the extracted GDS views |
| `make headroom` | least Vds - Vdsat of every device over a 2 Vpp cycle, at the corners and range crossings (outside CI) |
| `make crossings` | block testbenches at the range crossings (outside CI) |

CI runs `bash .ci/run`, which installs the Debian packages it needs and then
calls `make test`.

The project needs the `signoff` command, the project's sign-off tool, on the
PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf blocks as xschem schematics (inbuf, srn, curamp, cmfb, bias) |
| `layout/` | Magic Tcl scripts of the drawn blocks (curamp, cmfb, srn) |
| `spice/` | hand-written levels above them (amp, rumba_gain) |
| `benches/` | ngspice testbenches, one for each sign-off bench |
| `rumba/` | measurement code used by the testbench post scripts (THD, bandwidth, wake-up, tone gain) |
| `tests/` | pytest tests of the measurement code, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
