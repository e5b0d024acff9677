// good.v : four-bit controller netlist in the form that OpenROAD writes
module ldo_ctrl (clk,
    cmp,
    rst_n,
    ctrl,
    dir_n);
 input clk;
 input cmp;
 input rst_n;
 output [3:0] ctrl;
 output [0:0] dir_n;

 wire _0_;
 wire \q[0] ;
 wire net1;
 wire tie;
 wire held;

 assign held = net1;
 assign tie = 1'b1;

 sky130_fd_sc_hd__buf_2 input1 (.A(cmp),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \q[0]$_DFF_PN0_  (.D(held),
    .Q(\q[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 u0 (.A(\q[0] ),
    .Y(ctrl[0]));
 sky130_fd_sc_hd__and2_1 u1 (.A(\q[0] ),
    .B(tie),
    .X(ctrl[1]));
 sky130_fd_sc_hd__or2_1 u2 (.A(\q[0] ),
    .B(1'b0),
    .X(ctrl[2]));
 sky130_fd_sc_hd__buf_1 u3 (.A(net1),
    .X(ctrl[3]));
 sky130_fd_sc_hd__buf_1 u4 (.A(held),
    .X(dir_n[0]));
 /* clock load with its output left open */
 sky130_fd_sc_hd__inv_1 clkload0 (.A(clk),
    .Y());
 sky130_fd_sc_hd__conb_1 tie0 (.HI(_0_));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
endmodule
