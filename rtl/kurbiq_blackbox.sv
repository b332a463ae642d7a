// pins follow the macro's LEF and its .subckt line by name and order, because the chip netlist
// connects the macro by these names
(* blackbox *)
module kurbiq (
    // filter signals
    input  wire inp,
    input  wire inn,
    output wire outp,
    output wire outn,

    // tuning and trim
    input  wire vctl,
    input  wire cc0,
    input  wire cc1,
    input  wire cc2,
    input  wire cc3,
    input  wire rc0,
    input  wire rc1,
    input  wire ibias,

    // sequencer
    input  wire clk,
    input  wire rst_n,
    input  wire wake,
    output wire ready,

    // supplies
    inout  wire vdd,
    inout  wire vss
);
endmodule
