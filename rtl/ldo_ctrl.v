// =============================================================================
// ldo_ctrl.v : thermometer controller of the digital LDO
// =============================================================================
`include "ldo_ctrl_params.vh"

module ldo_ctrl (
    input  wire                   clk,
    input  wire                   rst_n,
    input  wire                   cmp,
    output reg  [`LDO_CTRL_N-1:0] ctrl,
    output wire [`LDO_CTRL_D-1:0] dir_n
);

    // reset released on the falling edge through two stages
    reg [1:0] sync_n;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sync_n <= 2'b00;
        else
            sync_n <= {sync_n[0], 1'b1};
    end

    // The comparator decides on the rising edge, so cmp is taken half a
    // cycle later.  A one shifted in from the top turns one more unit off,
    // a zero from the bottom one more on; the word holds at either end.
    always @(negedge clk or negedge sync_n[1]) begin
        if (!sync_n[1])
            ctrl <= {`LDO_CTRL_N{1'b1}};
        else if (cmp)
            ctrl <= {1'b1, ctrl[`LDO_CTRL_N-1:1]};
        else
            ctrl <= {ctrl[`LDO_CTRL_N-2:0], 1'b0};
    end

    // direct switches, on within the cycle while VREG is low
    assign dir_n = {`LDO_CTRL_D{cmp}};

endmodule
