* bias_lines: current of each bias line into its mirror diode
* ==============================================================================
* bias_lines.sp   bias line currents against the schematic
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en      0       {vdd}

xdut    en ibuf iamp icmfb vdd 0 bias

* ------------------------------------------------------------------------------
* Mirror diodes
* ------------------------------------------------------------------------------
* Each line ends in the input device of the mirror that it feeds in the macro
* (inbuf MIB, curamp MB0, cmfb MB0), through a zero-volt sense source.
vsbuf   ibuf    dbuf    0
vsamp   iamp    damp    0
vscm    icmfb   dcm     0
xdbuf   dbuf    dbuf    0 0 sg13_hv_nmos w=80u l=1u ng=8
xdamp   damp    damp    0 0 sg13_hv_nmos w=3u l=3u ng=1
xdcm    dcm     dcm     0 0 sg13_hv_nmos w=8u l=1u ng=1

* ------------------------------------------------------------------------------
* Schematic values
* ------------------------------------------------------------------------------
* The line currents of the schematic at the same corner, in uA, come from the
* corner's parameters in signoff/bias.toml and are held here as voltages.
vrbuf   rbuf    0       {ibuf_ref}
vramp   ramp    0       {iamp_ref}
vrcm    rcm     0       {icmfb_ref}

.control
save i(vsbuf) i(vsamp) i(vscm) v(rbuf) v(ramp) v(rcm)
op
let ibuf_ua  = i(vsbuf) * 1e6
let iamp_ua  = i(vsamp) * 1e6
let icmfb_ua = i(vscm) * 1e6
print ibuf_ua iamp_ua icmfb_ua

* largest deviation of any line from its schematic value
let error_buf = abs(ibuf_ua / v(rbuf) - 1)
let error_amp = abs(iamp_ua / v(ramp) - 1)
let error_cm  = abs(icmfb_ua / v(rcm) - 1)
let line_error_pct = 100 * max(max(error_buf, error_amp), error_cm)
print line_error_pct
.endc

.end
