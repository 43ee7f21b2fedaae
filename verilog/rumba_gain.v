// ------------------------------------------------------------------------------
// rumba_gain.v   Rumba-Gain PGA macro, port stub
// ------------------------------------------------------------------------------

// Analog hard macro: the ports only, in the order of the LEF and the
// transistor netlist. g0 to g8 are the thermometer gain code, en high is
// active and low is power-down.
(* blackbox *)
module rumba_gain (
    input  wire inp,
    input  wire inn,
    output wire outp,
    output wire outn,
    input  wire vocm,
    input  wire en,
    input  wire g0,
    input  wire g1,
    input  wire g2,
    input  wire g3,
    input  wire g4,
    input  wire g5,
    input  wire g6,
    input  wire g7,
    input  wire g8,
    inout  wire vdd,
    inout  wire vss
);
endmodule
