module paths_chain (in, out);
  input in;
  output out;
  wire n1, side_y;

  buf_t u1 (.A(in), .X(n1));
  inv_t u2 (.A(n1), .Y(out));
  inv_t side (.A(n1), .Y(side_y));
endmodule
