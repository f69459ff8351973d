module stats_lsbuf (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 shifter (.A(in), .X(out));
endmodule
