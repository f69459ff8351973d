module path_shifters_tap (in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire load_x1;

  // in is in the domain of LOWLVPWR, and each later stage is driven from the VPWR of the one before; at
  // tt_025C_1v80_lv1v20 that VPWR is above the 1.2 V input rail that the stage's tables hold
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 stage1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 stage2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 stage3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 stage4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 stage5 (.A(n4), .X(out));

  // receiver at the end of the path
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 load1 (.A(out), .X(load_x1));
endmodule
