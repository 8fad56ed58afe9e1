// ==============================================================================
// RXMSFF.v  Model of the CML master-slave flip-flop
// ==============================================================================

`timescale 1ns / 1ps

// Only complementary inputs are legal, so D_N and CLK_N are not read
module RXMSFF (
    input  D,
    input  D_N,
    input  CLK,
    input  CLK_N,
    output Q,
    output Q_N,
    inout  TAILB,
    inout  SWREF
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    reg stored;

    always @(posedge CLK)
        stored <= D;

    assign Q   = stored;
    assign Q_N = ~stored;
endmodule
