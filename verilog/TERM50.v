// ==============================================================================
// TERM50.v  Terminal model of the 50 ohm termination pair
// ==============================================================================

`timescale 1ns / 1ps

// the legs are resistors, so the model has no behaviour
(* blackbox *)
module TERM50 (
    inout P,
    inout N,
    inout TAILB,
    inout SWREF
`ifdef USE_POWER_PINS
    ,
    inout VDDT,
    inout VDD,
    inout VSS
`endif
);
endmodule
