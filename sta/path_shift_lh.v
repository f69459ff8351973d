module path_shift_lh (in, sleep, out);
  input in;
  input sleep;
  output out;
  wire n1;
  wire load_x1;
  wire load_x2;

  // in is in the 1.2 V domain of LOWLVPWR
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 stage1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 stage2 (.A(n1), .SLEEP(sleep), .X(out));

  // receivers at the end of the path
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load1 (.A(out), .X(load_x1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 load2 (.A(out), .SLEEP(sleep), .X(load_x2));
endmodule
