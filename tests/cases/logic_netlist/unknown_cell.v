module small(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_8 _1_ (
    .A(A),
    .Y(Y)
  );
endmodule
