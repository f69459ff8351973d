module broken (in, out);
  input in;
  output out;
  buf_t u1 (.A(in), .X(n9));
endmodule
