// =============================================================================
// ldo_model_tb.v : regulator model from reset as the reg bench
// =============================================================================
`timescale 1ns/1ps

module ldo_model_tb;

    parameter real PERIOD    = 100.0;   // ns
    parameter real EDGE      = 1.0;     // ns
    parameter real ILOAD     = 0.5e-3;  // A
    parameter real OFFSET    = 0.0;     // V
    parameter real SUPPLY    = 1.8;     // V
    parameter real REFERENCE = 1.2;     // V
    parameter integer CYCLES = 96;

    real VIN, VSS, VREF, VREG;
    reg  CLK, RST_N;

    ldo #(.OFFSET(OFFSET), .ILOAD(ILOAD)) dut (
        .VIN(VIN), .VSS(VSS), .VREF(VREF), .VREG(VREG), .CLK(CLK), .RST_N(RST_N)
    );

    // The bench's edges take EDGE, so each level crosses half its swing
    // EDGE / 2 after the deck's corner times.
    localparam real RELEASE = 1.75 * PERIOD + EDGE / 2.0;

    // waveforms
    integer wave, digital;
    reg     clk_seen, cmp_seen, rst_seen;

    // a row at each step of the model
    always @(dut.updated)
        $fdisplay(wave, "%.6e %.9e", $realtime * 1e-9, VREG);

    // a row before and after each change, so that edges keep their time
    always @(CLK or dut.cmp or RST_N) begin
        $fdisplay(digital, "%.6e %0d %0d %0d", $realtime * 1e-9, clk_seen, cmp_seen, rst_seen);
        clk_seen = CLK;
        cmp_seen = dut.cmp;
        rst_seen = RST_N;
        $fdisplay(digital, "%.6e %0d %0d %0d", $realtime * 1e-9, clk_seen, cmp_seen, rst_seen);
    end

    // Files are opened in the process that first drives the inputs, so that
    // no row is written before them.
    initial begin
        wave    = $fopen("vreg.dat", "w");
        digital = $fopen("cmp.dat", "w");
        $fdisplay(wave, "time v(vreg)");
        $fdisplay(digital, "time clk cmp rst_n");

        // supplies, clock and reset
        VSS   = 0.0;
        VIN   = SUPPLY;
        VREF  = REFERENCE;
        CLK   = 1'b0;
        RST_N = 1'b0;
        clk_seen = 1'b0;
        cmp_seen = dut.cmp;
        rst_seen = 1'b0;
        $fdisplay(wave, "%.6e %.9e", 0.0, VREG);
        #(PERIOD / 2.0 + EDGE / 2.0);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2.0);
            CLK = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    initial begin
        #(RELEASE);
        RST_N = 1'b1;
        #((CYCLES + 0.05) * PERIOD);
        $fclose(wave);
        $fclose(digital);
        $finish;
    end

endmodule
