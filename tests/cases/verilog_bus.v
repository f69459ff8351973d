module broken (in, out);
  input [1:0] in;
  output out;
  buf_t u1 (.A(in[0]), .X(out));
endmodule
