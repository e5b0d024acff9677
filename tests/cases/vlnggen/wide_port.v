// =============================================================================
// wide_port.v : a 40-bit output with bits 33 and 6 high, for the vlnggen shim
// =============================================================================
module wide_port (
    input  wire        clk,
    output wire [39:0] q
);
    assign q = 40'h02_0000_0040 | {39'd0, clk & 1'b0};
endmodule
