// tap_slice: physical-only cell of estray-canary (no logic); power ports with USE_POWER_PINS.
`timescale 1ns/1fs
`celldefine
module tap_slice (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
`endif
);
    // No contents.
endmodule
`endcelldefine
