module path_lsbuf (in, out);
  input in;
  output out;

  // in is in the 1.2 V domain of LOWLVPWR, and the path ends in a lumped load
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 stage1 (.A(in), .X(out));
endmodule
