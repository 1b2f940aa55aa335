// gw_tdtb_1: Q follows D while CLK is high and holds while CLK is low, as
// sky130_fd_sc_hd__dlxtp_1. ERROR rises when D changes while CLK is high, holds through
// CLK low, and falls at the next rising CLK edge unless D changes again (hand-written
// behavioural model). The model powers up with Q and ERROR low.
`timescale 1ns / 1ps
`default_nettype none
module gw_tdtb_1 (
    input  wire CLK,
    input  wire D,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire ERROR,
    output wire Q
);
    reg q = 1'b0;
    reg error = 1'b0;

    // latch
    always @* begin
        if (CLK) q = D;
    end

    // detector
    always @(posedge CLK) error = 1'b0;
    always @(D) begin
        if (CLK) error = 1'b1;
    end

    assign Q = q;
    assign ERROR = error;
endmodule
`default_nettype wire
