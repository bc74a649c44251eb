// edge-triggered register of six kit nand gates: the clocked latch pair n1, n2, the data latch
// pair n3, n4, and the output pair; clk and the late node go to pin A, next to the output.
// The output pair must flip before clk falls, or n3 rising takes it back, so its gates are
// nand2_2, and nand2_4 in the strong registers.

module haisram6_trim_register (input clk, input d, output q, output q_n);
    wire n1, n2, n3, n4;
    sky130_fd_sc_hd__nand2_1 g1 (.A(n2), .B(n4), .Y(n1));
    sky130_fd_sc_hd__nand2_1 g2 (.A(clk), .B(n1), .Y(n2));
    sky130_fd_sc_hd__nand3_1 g3 (.A(clk), .B(n2), .C(n4), .Y(n3));
    sky130_fd_sc_hd__nand2_1 g4 (.A(n3), .B(d), .Y(n4));
    sky130_fd_sc_hd__nand2_2 gq (.A(n2), .B(q_n), .Y(q));
    sky130_fd_sc_hd__nand2_2 gqn (.A(n3), .B(q), .Y(q_n));
endmodule

module haisram6_trim_register2 (input clk, input d, input e, output q, output q_n);
    wire n1, n2, n3, n4;
    sky130_fd_sc_hd__nand2_1 g1 (.A(n2), .B(n4), .Y(n1));
    sky130_fd_sc_hd__nand2_1 g2 (.A(clk), .B(n1), .Y(n2));
    sky130_fd_sc_hd__nand3_1 g3 (.A(clk), .B(n2), .C(n4), .Y(n3));
    sky130_fd_sc_hd__nand3_1 g4 (.A(n3), .B(d), .C(e), .Y(n4));
    sky130_fd_sc_hd__nand2_2 gq (.A(n2), .B(q_n), .Y(q));
    sky130_fd_sc_hd__nand2_2 gqn (.A(n3), .B(q), .Y(q_n));
endmodule

module haisram6_trim_register3 (input clk, input d, input e, input f, output q, output q_n);
    wire n1, n2, n3, n4;
    sky130_fd_sc_hd__nand2_1 g1 (.A(n2), .B(n4), .Y(n1));
    sky130_fd_sc_hd__nand2_1 g2 (.A(clk), .B(n1), .Y(n2));
    sky130_fd_sc_hd__nand3_1 g3 (.A(clk), .B(n2), .C(n4), .Y(n3));
    sky130_fd_sc_hd__nand4_1 g4 (.A(n3), .B(d), .C(e), .D(f), .Y(n4));
    sky130_fd_sc_hd__nand2_2 gq (.A(n2), .B(q_n), .Y(q));
    sky130_fd_sc_hd__nand2_2 gqn (.A(n3), .B(q), .Y(q_n));
endmodule

module haisram6_trim_register_strong (input clk, input d, output q, output q_n);
    wire n1, n2, n3, n4;
    sky130_fd_sc_hd__nand2_1 g1 (.A(n2), .B(n4), .Y(n1));
    sky130_fd_sc_hd__nand2_1 g2 (.A(clk), .B(n1), .Y(n2));
    sky130_fd_sc_hd__nand3_1 g3 (.A(clk), .B(n2), .C(n4), .Y(n3));
    sky130_fd_sc_hd__nand2_1 g4 (.A(n3), .B(d), .Y(n4));
    sky130_fd_sc_hd__nand2_4 gq (.A(n2), .B(q_n), .Y(q));
    sky130_fd_sc_hd__nand2_4 gqn (.A(n3), .B(q), .Y(q_n));
endmodule

module haisram6_trim_register3_strong (input clk, input d, input e, input f, output q, output q_n);
    wire n1, n2, n3, n4;
    sky130_fd_sc_hd__nand2_1 g1 (.A(n2), .B(n4), .Y(n1));
    sky130_fd_sc_hd__nand2_1 g2 (.A(clk), .B(n1), .Y(n2));
    sky130_fd_sc_hd__nand3_1 g3 (.A(clk), .B(n2), .C(n4), .Y(n3));
    sky130_fd_sc_hd__nand4_1 g4 (.A(n3), .B(d), .C(e), .D(f), .Y(n4));
    sky130_fd_sc_hd__nand2_4 gq (.A(n2), .B(q_n), .Y(q));
    sky130_fd_sc_hd__nand2_4 gqn (.A(n3), .B(q), .Y(q_n));
endmodule
