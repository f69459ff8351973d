module path_shift_taps (in1, in2, in3, in4, in5, out1, out2, out3, out4, out5);
  input in1;
  input in2;
  input in3;
  input in4;
  input in5;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire load_x1;
  wire load_x2;
  wire load_x3;
  wire load_x4;
  wire load_x5;

  // each of in1 to in5 is in the 1.2 V domain of its level shifter's input rail, and each shifter drives
  // a 1.8 V buffer and a receiver on its VPWR
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 shift1 (.A(in1), .X(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 buffer1 (.A(n1), .X(out1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load1 (.A(out1), .X(load_x1));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 shift2 (.A(in2), .X(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 buffer2 (.A(n2), .X(out2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load2 (.A(out2), .X(load_x2));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 shift3 (.A(in3), .X(n3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 buffer3 (.A(n3), .X(out3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load3 (.A(out3), .X(load_x3));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 shift4 (.A(in4), .X(n4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 buffer4 (.A(n4), .X(out4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load4 (.A(out4), .X(load_x4));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 shift5 (.A(in5), .X(n5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 buffer5 (.A(n5), .X(out5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 load5 (.A(out5), .X(load_x5));
endmodule
