// gw_tdp5_1: Y pulses high on each edge of A (hand-written behavioural model)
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
    // Mean of the extracted cell's two pulses at tt_025C_1v80 with 5 fF on Y, 0.558 and
    // 0.451 ns (benches/tdp5_pulse.sp). The inverters' delay is inertial, so a shorter
    // pulse on A never reaches b.
    parameter real PULSE_NS = 0.50;

    // chain
    wire b;
    assign #(PULSE_NS) b = ~A;

    // xnor
    assign Y = ~(A ^ b);
endmodule
`default_nettype wire
