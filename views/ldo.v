// =============================================================================
// ldo.v : behavioural model of the regulator
// =============================================================================
// Event-level model of the regulator ldo for digital simulation. It runs the
// controller's own RTL (rtl/ldo_ctrl.v) behind an ideal comparator and holds
// VREG as one real-valued node, integrated in steps from the units on, the
// direct switch, the bleed, the load and C, with the sizing study's device
// tables at tt, 27 C and VIN 1.8 V. At tt it makes every decision of the reg
// bench's 96 cycles as the extracted run does, and gives its settle cycles,
// mean and ripple within the tolerances of tests/test_ldo_model.py. It is not
// a transistor model. It holds no corner but tt, no
// comparator delay, noise or hysteresis, no supply current, no wiring and no
// switch leakage, and VIN changes only the switches' headroom.
//
// The extracted comparator trips 2.35 mV above VREF at tt, and the tests run
// the model with OFFSET set to that. With the default of 0 the reg bench gives
// the same decisions at tt.
//
// VIN, VSS, VREF and VREG are real ports in volts (SystemVerilog, as Icarus with
// -g2012 and Verilator take them), and CLK and RST_N are logic. The load is a
// compliant sink (ILOAD, VKNEE) whose level a testbench can change by writing
// iload.
//
//     iverilog -g2012 -I rtl views/ldo.v rtl/ldo_ctrl.v

`timescale 1ns/1ps
`include "ldo_ctrl_params.vh"

module ldo #(
    parameter real OFFSET = 0.0,        // comparator trip above VREF (V)
    parameter real ILOAD  = 0.0,        // load current at time zero (A)
    parameter real VKNEE  = 0.2,        // load falls linearly below this VREG (V)
    parameter real STEP   = 5.0         // longest integration step (ns)
) (
    input  real VIN,
    input  real VSS,
    input  real VREF,
    output real VREG,
    input  wire CLK,
    input  wire RST_N
);

    localparam N = `LDO_CTRL_N;
    localparam D = `LDO_CTRL_D;

    // bleed, res_xhigh_po_0p35 of L 4 um (41.04 uA at 1.2 V)
    localparam real BLEED = 29.24e3;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    // The comparator output starts low, so the direct switch conducts before
    // the first rising edge of CLK, as the extracted comparator comes up at tt.
    reg          cmp = 1'b0;
    wire [N-1:0] ctrl;
    wire [D-1:0] dir_n;

    ldo_ctrl controller (
        .clk   (CLK),
        .rst_n (RST_N),
        .cmp   (cmp),
        .ctrl  (ctrl),
        .dir_n (dir_n)
    );

    // -------------------------------------------------------------------------
    // Device tables
    // -------------------------------------------------------------------------
    // One unit or the direct switch on (uA), by headroom VIN - VREG from
    // -0.2 V in 25 mV steps. A coarser table moves the limit cycle: at 0.1 V
    // steps the unit current is off by up to 0.11 uA, enough to change which
    // limit cycle the loop settles into.
    real unit_ua [0:84] = '{
        -20.798, -18.083, -15.399, -12.747, -10.127,  -7.542,  -4.991,  -2.477,
          0.000,   2.430,   4.805,   7.125,   9.390,  11.600,  13.755,  15.853,
         17.896,  19.883,  21.814,  23.688,  25.506,  27.268,  28.972,  30.620,
         32.211,  33.745,  35.222,  36.642,  38.004,  39.309,  40.557,  41.748,
         42.881,  43.958,  44.978,  45.941,  46.848,  47.700,  48.498,  49.243,
         49.937,  50.582,  51.182,  51.740,  52.261,  52.748,  53.207,  53.641,
         54.052,  54.445,  54.821,  55.182,  55.530,  55.866,  56.192,  56.508,
         56.815,  57.114,  57.406,  57.691,  57.969,  58.242,  58.509,  58.771,
         59.029,  59.281,  59.530,  59.775,  60.016,  60.253,  60.487,  60.718,
         60.946,  61.171,  61.393,  61.613,  61.831,  62.046,  62.259,  62.469,
         62.678,  62.885,  63.090,  63.293,  63.494
    };

    // C on VREG (pF), MiM, moscaps and the switches' drains, by VREG from 0 V
    // in 0.1 V steps
    real capacitance_pf [0:20] = '{
         49.89,  50.69,  54.17,  61.59,  72.07,  82.31,  89.83,
         94.47,  97.16,  98.73,  99.70, 100.35, 100.83, 101.21,
        101.51, 101.78, 102.01, 102.21, 102.39, 102.56, 102.68
    };

    // linear between the points of each table, flat past its ends
    function automatic real unit_current(input real headroom);
        real    place;
        integer index;
        place = (headroom + 0.2) / 0.025;
        place = (place < 0.0) ? 0.0 : (place > 84.0) ? 84.0 : place;
        index = (place >= 83.0) ? 83 : $rtoi(place);
        unit_current = 1e-6 * (unit_ua[index] + (place - index) * (unit_ua[index + 1] - unit_ua[index]));
    endfunction

    function automatic real capacitance(input real volts);
        real    place;
        integer index;
        place = volts / 0.1;
        place = (place < 0.0) ? 0.0 : (place > 20.0) ? 20.0 : place;
        index = (place >= 19.0) ? 19 : $rtoi(place);
        capacitance = 1e-12 * (capacitance_pf[index]
                               + (place - index) * (capacitance_pf[index + 1] - capacitance_pf[index]));
    endfunction

    // -------------------------------------------------------------------------
    // VREG
    // -------------------------------------------------------------------------
    // The load can be changed during a run by writing iload hierarchically.
    real iload = ILOAD;

    // state held over each step, VREG from VSS, starting discharged
    real     volts   = 0.0;
    realtime updated = 0.0;
    integer  units_on  = 0;
    integer  direct_on = 0;
    real     supply    = 0.0;
    real     sink      = ILOAD;

    function automatic integer count_low(input [N-1:0] word, input integer width);
        integer bit_index;
        count_low = 0;
        for (bit_index = 0; bit_index < width; bit_index = bit_index + 1)
            if (word[bit_index] === 1'b0)
                count_low = count_low + 1;
    endfunction

    function automatic real slew(input real at);
        real headroom, array, load;
        headroom = supply - at;
        array    = units_on * unit_current(headroom) + direct_on * unit_current(headroom);
        load     = (at <= 0.0) ? 0.0 : (at >= VKNEE) ? sink : sink * at / VKNEE;
        slew     = (array - at / BLEED - load) / capacitance(at);
    endfunction

    // Heun steps from the last update to now, none longer than STEP
    task automatic advance;
        real    span, slice, slope, guess;
        integer pieces, piece;
        span = $realtime - updated;
        if (span > 0.0) begin
            pieces = $rtoi(span / STEP - 1e-6) + 1;
            slice  = span / pieces * 1e-9;
            for (piece = 0; piece < pieces; piece = piece + 1) begin
                slope = slew(volts);
                guess = volts + slice * slope;
                volts = volts + slice * (slope + slew(guess)) / 2.0;
            end
            updated = $realtime;
        end
        VREG = VSS + volts;
    endtask

    initial
        VREG = VSS;

    always #(STEP)
        advance;

    // The step up to now is taken with the state before the change, and only
    // then is the new state held.
    always @(ctrl or dir_n or VIN or VSS or iload) begin
        advance;
        units_on  = count_low(ctrl, N);
        direct_on = count_low({{N - D{1'b1}}, dir_n}, D);
        supply    = VIN - VSS;
        sink      = iload;
    end

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    always @(posedge CLK) begin
        advance;
        cmp <= volts > VREF - VSS + OFFSET;
    end

endmodule
