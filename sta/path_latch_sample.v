module path_latch_sample (in, sleep, sleep_b, out);
  input in;
  input sleep;
  input sleep_b;
  output out;
  wire n1, n2;
  wire load_x1, load_x2;

  // the isolation cell passes A with SLEEP low, and the latch is transparent with SLEEP_B high
  sky130_fd_sc_hd__lpflow_inputiso1p_1 stage1 (.A(in), .SLEEP(sleep), .X(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 stage2 (.D(n1), .SLEEP_B(sleep_b), .Q(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 stage3 (.A(n2), .X(out));

  // receivers at the end of the path
  sky130_fd_sc_hd__lpflow_inputisolatch_1 load1 (.D(out), .SLEEP_B(sleep_b), .Q(load_x1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 load2 (.A(out), .SLEEP(sleep), .X(load_x2));
endmodule
