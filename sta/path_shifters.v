module path_shifters (in, out);
  input in;
  output out;
  wire n1;
  wire load_x1;

  // the first stage drives the second from its VPWR, which is at or above the second input rail
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 stage1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 stage2 (.A(n1), .X(out));

  // receiver at the end of the path
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 load1 (.A(out), .X(load_x1));
endmodule
