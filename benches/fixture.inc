* ------------------------------------------------------------------------------
* fixture.inc   Rumba-Gain transistors in the testbench
* ------------------------------------------------------------------------------

.include ../spice/rumba_gain.spice
.include testbench.inc
