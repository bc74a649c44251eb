// hand-written gate-level case: connections listed out of the SPICE port order
module small_logic(clk, \a[0] , \a[1] , b, y, q, tie);
  input clk;
  input \a[0] ;
  input \a[1] ;
  input b;
  output y;
  output q;
  output tie;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(b) .B(
    .Y(n1),
    .B(b),
    .A(\a[1] )
  );
  sky130_fd_sc_hd__a21oi_1 g2 (
    .Y(y),
    .B1(n1),
    .A2(1'b0),
