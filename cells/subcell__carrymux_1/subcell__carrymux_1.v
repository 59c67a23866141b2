// Carry multiplexer: X is C when A is high and B when A is low.
`timescale 1ns / 1ps
`default_nettype none
module subcell__carrymux_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
);
  assign X = A ? C : B;
endmodule
`default_nettype wire
