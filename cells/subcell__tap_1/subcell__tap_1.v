// Well tap with no logic.
`timescale 1ns / 1ps
`default_nettype none
module subcell__tap_1 (
    inout wire VGND,
    inout wire VPWR
);
endmodule
`default_nettype wire
