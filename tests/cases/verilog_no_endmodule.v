module broken (in, out);
  input in;
  output out;
  buf_t u1 (.A(in), .X(out));
