module path_iso (in, sleep, out);
  input in;
  input sleep;
  output out;
  wire n1;
  wire load_x1;

  // two isolation gates in a row, both passing their input while sleep is low
  sky130_fd_sc_hd__lpflow_inputiso1p_1 stage1 (.A(in), .SLEEP(sleep), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 stage2 (.A(n1), .SLEEP(sleep), .X(out));

  // a receiver at the end of the path
  sky130_fd_sc_hd__lpflow_inputiso1p_1 load1 (.A(out), .SLEEP(sleep), .X(load_x1));
endmodule
