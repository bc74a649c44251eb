// a port named like a supply of the subcircuit
module supply_port(a, vnwp, y);
  input a;
  input vnwp;
  output y;
  sky130_fd_sc_hd__nand2_1 g1 (
    .Y(y),
    .B(vnwp),
    .A(a)
  );
endmodule
