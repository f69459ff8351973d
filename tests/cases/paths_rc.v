/* one rc stage, input on its own rail */
module paths_rc (in, out);
  input in;
  output out;

  rc_stage u1 (.A(in), .X(out));  // the stage
endmodule
