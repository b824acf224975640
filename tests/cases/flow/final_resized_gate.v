module cal_sar (clk,
    rst_n);
 input clk;
 input rst_n;

 wire clock_in;
 wire clock;

 sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(clk),
    .X(clock_in));
 sky130_fd_sc_hd__dlclkp_2 comparator_clock_gate (.GATE(compare_enable),
    .GCLK(cmp_clk),
    .CLK(gate_clock));
 sky130_fd_sc_hd__dfrtp_1 \code[1]$_DFFE_PN0P_  (.D(_001_),
    .Q(code[1]),
    .RESET_B(reset_n_sync),
    .CLK(clock));
 sky130_fd_sc_hd__nor2b_1 gate_clock_invert (.A(clknet_1_0__leaf_clock),
    .B_N(rst_n),
    .Y(gate_clock));
 sky130_fd_sc_hd__dlclkp_4 logic_clock_gate (.GATE(clock_running),
    .GCLK(clock),
    .CLK(clock_in));
 sky130_fd_sc_hd__buf_4 reset_buffer (.A(\reset_sync[1] ),
    .X(reset_n_sync));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clock (.A(clock),
    .X(clknet_0_clock));
endmodule
