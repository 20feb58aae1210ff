// Two-flop synchroniser with kit gates, for timing with two libraries
// A buffer drives the clock of both flip-flops, and two inverters sit between them.
module sync2_gates (
    input  wire clk_dst,
    input  wire d_async,
    output wire q_sync
);
    wire clk_buf, meta, meta_n, meta_d;

    sky130_fd_sc_hd__buf_2 clock_buffer (.A(clk_dst), .X(clk_buf));
    sky130_fd_sc_hd__dfxtp_1 first (.CLK(clk_buf), .D(d_async), .Q(meta));
    sky130_fd_sc_hd__inv_1 invert_a (.A(meta), .Y(meta_n));
    sky130_fd_sc_hd__inv_1 invert_b (.A(meta_n), .Y(meta_d));
    sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk_buf), .D(meta_d), .Q(q_sync));
endmodule
