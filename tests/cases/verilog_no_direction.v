module broken (in, out);
  input in;
  buf_t u1 (.A(in), .X(out));
endmodule
