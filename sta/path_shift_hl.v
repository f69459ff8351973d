module path_shift_hl (in, out);
  input in;
  output out;

  // in is in the 1.95 V domain of VPWRIN, out in the 1.6 V domain of VPWR, and the path ends in a lumped load
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 stage1 (.A(in), .X(out));
endmodule
