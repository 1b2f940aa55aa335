// gw_dor4_1: X = CLK & (A | B | C | D), footed domino with a full keeper (hand-written
// behavioural model). Once X has risen it holds until CLK falls, also when every input
// has fallen back, as the keeper nfet holds DYN low.
`timescale 1ns / 1ps
`default_nettype none
module gw_dor4_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
    input  wire CLK,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire X
);
    reg evaluated = 1'b0;
    always @* begin
        if (!CLK) evaluated = 1'b0;
        else if (A | B | C | D) evaluated = 1'b1;
    end
    assign X = evaluated;
endmodule
`default_nettype wire
