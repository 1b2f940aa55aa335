// gw_tdp5_1: transition pulse generator, five long-channel inverters into an XNOR.
// Behavioural model, hand-written. Specify delays come with Liberty (Order 4).
//
// Function: Y = XNOR(A, B), with B the chain's output, ~A delayed by PULSE_NS; Y pulses
// high for PULSE_NS after each edge of A, rising or falling. An A pulse shorter than
// PULSE_NS does not reach B.
// PULSE_NS: 0.33 ns, the mean of the schematic's pulses at tt, 1.80 V, 5 fF on Y
// (rising A 0.374 ns, falling A 0.278 ns; `ngspice -b benches/tdp5_pulse.sp`).
// Power-up: B is unknown for PULSE_NS, then Y = 0.
`timescale 1ns / 1ps
`default_nettype none
module gw_tdp5_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire Y
);
    parameter real PULSE_NS = 0.33;
    // The chain: B is A inverted and delayed (an inertial delay, as the inverters are).
    wire b;
    assign #(PULSE_NS) b = ~A;
    // The XNOR.
    assign Y = ~(A ^ b);
endmodule
`default_nettype wire
