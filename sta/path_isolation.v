module path_isolation (in, sleep, sleep_b, out);
  input in;
  input sleep;
  input sleep_b;
  output out;
  wire n1, n2, n3, n4;
  wire side_x1, side_x2, load_x1, load_x2;

  // the gates enabled low pass while sleep_b is high, the others while sleep is low; stage3 passes its
  // enable with its data held at 0, and stage2 drives the rest of the path from KAPWR
  sky130_fd_sc_hd__lpflow_inputiso0n_1 stage1 (.A(in), .SLEEP_B(sleep_b), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 stage2 (.A(n1), .SLEEP(sleep), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso1n_1 stage3 (.A(sleep), .SLEEP_B(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 stage4 (.A(n3), .SLEEP(sleep), .X(n4));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 stage5 (.A(n4), .SLEEP(sleep), .X(out));

  // side loads off the path
  sky130_fd_sc_hd__lpflow_isobufsrc_1 side1 (.A(n2), .SLEEP(sleep), .X(side_x1));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 side2 (.A(n2), .SLEEP_B(sleep_b), .X(side_x2));

  // receivers at the end of the path
  sky130_fd_sc_hd__lpflow_isobufsrc_16 load1 (.A(out), .SLEEP(sleep), .X(load_x1));
  sky130_fd_sc_hd__lpflow_isobufsrc_2 load2 (.A(out), .SLEEP(sleep), .X(load_x2));
endmodule
