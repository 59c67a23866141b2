// Inverter.
`timescale 1ns / 1ps
`default_nettype none
module subcell__inv_1 (
    input  wire A,
    output wire Y,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
);
  assign Y = ~A;
endmodule
`default_nettype wire
