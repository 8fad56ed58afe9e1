// ==============================================================================
// TXDRV_X1.v  Model of the current-mode line driver
// ==============================================================================

`timescale 1ns / 1ps

// Only complementary inputs are legal, so Y follows A and Y_N follows A_N
module TXDRV_X1 (
    input  A,
    input  A_N,
    output Y,
    output Y_N,
    inout  TAILB,
    inout  SWREF
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    assign Y   = A;
    assign Y_N = A_N;
endmodule
