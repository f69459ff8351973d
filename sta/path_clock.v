module path_clock (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  wire side_y2, side_y3, side_y5, side_y6, side_y7, side_y9;
  wire side_x1, side_x4, side_x8, side_x10;
  wire load_x1, load_y2, load_x3;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_1 stage1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_4 stage2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 stage3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_16 stage4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 stage5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 stage6 (.A(n5), .Y(out));

  // side loads off the path
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 side1 (.A(n1), .X(side_x1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 side2 (.A(n2), .Y(side_y2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 side3 (.A(n2), .Y(side_y3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_4 side4 (.A(n2), .X(side_x4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 side5 (.A(n3), .Y(side_y5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_16 side6 (.A(n4), .Y(side_y6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 side7 (.A(n4), .Y(side_y7));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_16 side8 (.A(n4), .X(side_x8));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_4 side9 (.A(n4), .Y(side_y9));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_1 side10 (.A(n5), .X(side_x10));

  // receivers at the end of the path
  sky130_fd_sc_hd__lpflow_clkbufkapwr_4 load1 (.A(out), .X(load_x1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 load2 (.A(out), .Y(load_y2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_16 load3 (.A(out), .X(load_x3));
endmodule
