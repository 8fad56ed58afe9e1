// ==============================================================================
// BIASMIR.v  Terminal model of the tail-bias and swing reference
// ==============================================================================

`timescale 1ns / 1ps

// NB and SWREF are bias voltages, so the model has no behaviour
(* blackbox *)
module BIASMIR (
    input  EN,
    output NB,
    output SWREF,
    inout  TAILB
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
endmodule
