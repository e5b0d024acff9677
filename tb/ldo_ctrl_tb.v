// =============================================================================
// ldo_ctrl_tb.v : controller against a count model of the regulator loop
// =============================================================================
`timescale 1ns/1ps
`include "ldo_ctrl_params.vh"

module ldo_ctrl_tb;

    localparam N = `LDO_CTRL_N;
    localparam D = `LDO_CTRL_D;

    // pattern run, long enough to fill and empty the word
    localparam FILL = N + 8;
    localparam PATTERN_CYCLES = 2 * FILL + 40;

    reg          clk = 1'b0;
    reg          rst_n = 1'b1;
    reg          cmp = 1'b0;
    wire [N-1:0] ctrl;
    wire [D-1:0] dir_n;

    ldo_ctrl dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .ctrl(ctrl), .dir_n(dir_n));

    // test selection and clock
    real    period_ns = 100.0;
    reg [8*16-1:0] test;
    integer cycles = 0;
    integer errors = 0;
    integer load = 0;
    integer pattern = 0;

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns))
            period_ns = 100.0;
        if (!$value$plusargs("test=%s", test))
            test = "track";
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // reference model: units on, the two synchroniser stages and the word
    integer      units = 0;
    reg   [1:0]  stages = 2'b00;
    reg  [N-1:0] expected;

    function [N-1:0] word(input integer on);
        integer bit_index;
        begin
            for (bit_index = 0; bit_index < N; bit_index = bit_index + 1)
                word[bit_index] = (bit_index >= on);
        end
    endfunction

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stages <= 2'b00;
            units <= 0;
        end else begin
            stages <= {stages[0], 1'b1};
            if (!stages[1])
                units <= 0;
            else if (cmp && units > 0)
                units <= units - 1;
            else if (!cmp && units < N)
                units <= units + 1;
        end
    end

    always @(*) expected = (rst_n && stages[1]) ? word(units) : {N{1'b1}};

    // Checks at every rising edge, where the word has settled, from the first
    // falling edge on: the reset reaches the word through the synchroniser,
    // whose output may start low with no edge to act on.
    reg started = 1'b0;

    always @(negedge clk) started <= 1'b1;

    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (started && ctrl !== expected) begin
            errors = errors + 1;
            $display("cycle %0d: ctrl %b, expected %b", cycles, ctrl, expected);
        end
        if (dir_n !== {D{cmp}}) begin
            errors = errors + 1;
            $display("cycle %0d: dir_n %b with cmp %b", cycles, dir_n, cmp);
        end
    end

    // The comparator decides on the rising edge, so the loop model moves cmp
    // a tenth of a cycle after it: VREG is above VREF while more units are on
    // than the load takes.
    always @(posedge clk) begin
        #(period_ns / 10.0);
        if (test == "pattern")
            cmp = pattern_bit(cycles);
        else
            cmp = (units > load);
        #1;
        if (dir_n !== {D{cmp}}) begin
            errors = errors + 1;
            $display("cycle %0d: dir_n %b does not follow cmp %b", cycles, dir_n, cmp);
        end
    end

    // fixed pattern for the co-simulation: FILL cycles low, FILL high, then
    // alternating pairs
    function pattern_bit(input integer cycle);
        begin
            if (cycle < FILL)
                pattern_bit = 1'b0;
            else if (cycle < 2 * FILL)
                pattern_bit = 1'b1;
            else
                pattern_bit = cycle[1];
        end
    endfunction

    always @(negedge clk)
        if (test == "pattern")
            $display("units %0d", N - count_ones(ctrl));

    function integer count_ones(input [N-1:0] value);
        integer bit_index;
        begin
            count_ones = 0;
            for (bit_index = 0; bit_index < N; bit_index = bit_index + 1)
                count_ones = count_ones + value[bit_index];
        end
    endfunction

    // schedules
    task wait_cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task finish;
        begin
            if (errors == 0 && cycles > 0)
                $display("BENCH PASS");
            else
                $display("BENCH FAIL: %0d errors in %0d cycles", errors, cycles);
            $finish;
        end
    endtask

    // reset from the start, released a third of the way into the first cycle
    initial begin
        #1 rst_n = 1'b0;
        #(period_ns * 0.3);
        rst_n = 1'b1;
        if (test == "track") begin
            // load steps across the range and back
            load = 10; wait_cycles(30);
            load = 25; wait_cycles(30);
            load = 3;  wait_cycles(40);
            load = 17; wait_cycles(30);
        end else if (test == "ends") begin
            // more than the array can give, then none
            load = N + 5; wait_cycles(N + 20);
            load = 0;     wait_cycles(N + 20);
            load = N;     wait_cycles(N + 20);
        end else if (test == "reset") begin
            // reset asserted and released in the middle of cycles
            load = 20; wait_cycles(25);
            #(period_ns * 0.35) rst_n = 1'b0;
            wait_cycles(3);
            #(period_ns * 0.6) rst_n = 1'b1;
            wait_cycles(30);
            #(period_ns * 0.8) rst_n = 1'b0;
            #(period_ns * 0.1) rst_n = 1'b1;
            wait_cycles(30);
        end else if (test == "pattern") begin
            wait_cycles(PATTERN_CYCLES);
        end else begin
            $display("BENCH FAIL: unknown test %0s", test);
            $finish;
        end
        finish;
    end

    // watchdog
    initial begin
        #(period_ns * 1000.0);
        $display("BENCH FAIL: watchdog");
        $finish;
    end

endmodule
