// vector ports, a vector wire and a concatenated assign as Yosys writes them
module vector_logic(a, y);
  input [1:0] a;
  output [2:0] y;
  wire [2:0] w;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a[0]),
    .B(a[1]),
    .Y(w[1])
  );
  sky130_fd_sc_hd__inv_1 g2 (
    .A(w[1]),
    .Y(y[2])
  );
  sky130_fd_sc_hd__nor2_1 g3 (
    .A(w[0]),
    .B(y[2]),
    .Y(y[0])
  );
  sky130_fd_sc_hd__inv_1 g4 (
    .A(y[0]),
    .Y(y[1])
  );
  assign { w[2], w[0] } = { w[1], 1'b0 };
endmodule
