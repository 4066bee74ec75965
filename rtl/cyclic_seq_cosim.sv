`timescale 1ns/1ps

// The sequencer as ngspice runs it through d_cosim. The Icarus shim sets every
// input to 0 before the first process runs and passes only later changes, so a
// RST_N that is low from power-up never makes the falling edge that the
// asynchronous reset waits for, and the registers would stay unknown. The
// reset the sequencer sees is therefore held high for the first picosecond, so
// a RST_N that is low at power-up arrives as an edge. Simulation only.

module cyclic_seq_cosim (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       FH,
    input  logic       FL,
    output logic       PO,
    output logic       PS,
    output logic [9:0] CODE,
    output logic       VALID
);

    logic powered = 1'b0;

    initial #0.001 powered = 1'b1;

    cyclic_seq sequencer (
        .CLK(CLK), .RST_N(RST_N | !powered), .FH(FH), .FL(FL),
        .PO(PO), .PS(PS), .CODE(CODE), .VALID(VALID)
    );

endmodule
