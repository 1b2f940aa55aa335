// gw_ditd_1: Q follows D while CLK is high and holds while CLK is low, as
// sky130_fd_sc_hd__dlxtp_1. ERROR is set by a D change while CLK is high, and cleared while
// RESET is high or by a D change while CLK is low. RESET wins over a D change (hand-written
// behavioural model). The cell powers up in either state until a RESET, and the model powers
// up with Q and ERROR low.
`timescale 1ns / 1ps
`default_nettype none
module gw_ditd_1 (
    input  wire CLK,
    input  wire D,
    input  wire RESET,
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
    always @(D) begin
        if (!RESET) error = CLK;
    end
    always @* begin
        if (RESET) error = 1'b0;
    end

    assign Q = q;
    assign ERROR = error;
endmodule
`default_nettype wire
