// ==============================================================================
// C2S.v  Model of the CML to CMOS converter
// ==============================================================================

`timescale 1ns / 1ps

// Only complementary inputs are legal, so Y follows A
module C2S (
    input  A,
    input  A_N,
    output Y,
    inout  TAILB,
    inout  SWREF
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    assign Y = A;
endmodule
