// Full-adder carry: COUT is high when two or more of A, B and CIN are high.
`timescale 1ns / 1ps
`default_nettype none
module subcell__fullcarry_1 (
    input  wire A,
    input  wire B,
    input  wire CIN,
    output wire COUT,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
);
  assign COUT = (A & B) | (A & CIN) | (B & CIN);
endmodule
`default_nettype wire
