// gw_dor4_1: footed domino OR4 with a full keeper and an output inverter.
// Behavioural model, hand-written. Specify delays come with Liberty (Order 4).
//
// Function: X = CLK & (A | B | C | D) while inputs only rise during CLK high.
// Keeper: once X has risen in a CLK-high phase it stays high until CLK falls, also when
// every input falls back low (the keeper nfet MKN holds DYN low). CLK low clears X.
// Power-up: X = 0.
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
