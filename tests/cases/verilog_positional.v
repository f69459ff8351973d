module broken (in, out);
  input in;
  output out;
  buf_t u1 (in, out);
endmodule
