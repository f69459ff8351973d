module path_shift_hl_lh (in, out);
  input in;
  output out;
  wire n1;
  wire load_x1;

  // in is in the 1.2 V domain of VPWRIN
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 stage1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 stage2 (.A(n1), .X(out));

  // receiver at the end of the path
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load1 (.A(out), .X(load_x1));
endmodule
