module path_shifters_hl (in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  wire load_x1;

  // in is in the 1.95 V domain of VPWRIN; each later stage is driven from the 1.6 V VPWR of the one before,
  // below its own VPWRIN
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 stage1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 stage2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 stage3 (.A(n2), .X(out));

  // receiver at the end of the path
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 load1 (.A(out), .X(load_x1));
endmodule
