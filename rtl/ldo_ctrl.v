// =============================================================================
// ldo_ctrl.v : thermometer controller of the digital LDO
// =============================================================================
`include "ldo_ctrl_params.vh"

module ldo_ctrl (
    input  wire                   clk,
    input  wire                   rst_n,
    input  wire                   cmp,
    output wire [`LDO_CTRL_N-1:0] ctrl,
    output wire [`LDO_CTRL_D-1:0] dir_n
);

    localparam N     = `LDO_CTRL_N;
    localparam WIDTH = $clog2(N + 1);

    // reset released on the falling edge through two stages
    reg [1:0] sync_n;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sync_n <= 2'b00;
        else
            sync_n <= {sync_n[0], 1'b1};
    end

    // The word is held as the count of units on, in WIDTH registers rather
    // than N, which keeps the controller small enough to simulate at
    // transistor level in every regulator run.  The comparator decides on
    // the rising edge, so cmp is taken half a cycle later: high turns one
    // unit off, low one more on, and the count holds at either end.
    reg [WIDTH-1:0] units;

    always @(negedge clk or negedge sync_n[1]) begin
        if (!sync_n[1])
            units <= {WIDTH{1'b0}};
        else if (cmp) begin
            if (units != {WIDTH{1'b0}})
                units <= units - 1'b1;
        end else if (units != N[WIDTH-1:0])
            units <= units + 1'b1;
    end

    // thermometer word, unit k on (gate low) while more than k units are on
    genvar unit;
    generate
        for (unit = 0; unit < N; unit = unit + 1) begin : word
            assign ctrl[unit] = !(units > unit);
        end
    endgenerate

    // direct switches, on within the cycle while VREG is low
    assign dir_n = {`LDO_CTRL_D{cmp}};

endmodule
