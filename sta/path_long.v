module path_long (in, sleep, out);
  input in;
  input sleep;
  output out;
  wire n1, n2, n3, n4, n5;
  wire side_x1, side_x2, side_x3, load_x1, load_x2, load_x3, load_x4;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 stage1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 stage2 (.A(n1), .SLEEP(sleep), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 stage3 (.A(sleep), .SLEEP(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 stage4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 stage5 (.A(n4), .SLEEP(sleep), .X(n5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 stage6 (.A(n5), .X(out));

  // side loads off the path
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 side1 (.A(n1), .X(side_x1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 side2 (.A(sleep), .SLEEP(n3), .X(side_x2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 side3 (.A(n4), .X(side_x3));

  // receivers at the end of the path
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load1 (.A(out), .X(load_x1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load2 (.A(out), .X(load_x2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 load3 (.A(out), .SLEEP(sleep), .X(load_x3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 load4 (.A(out), .SLEEP(sleep), .X(load_x4));
endmodule
