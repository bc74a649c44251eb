* two registers, hand-written
.subckt haisram6_trim clk trim_start dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 own addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we code0 code1 code2 trim_done trim_code0 trim_code1 trim_code2 vnwp vdd vss
xr_a_g4 r_a_n3 trim_start vss vss vnwp vdd r_a_n4 sky130_fd_sc_hd__nand2_1
xr_b_g4 r_b_n3 start_n term_b own vss vss vnwp vdd r_b_n4 sky130_fd_sc_hd__nand4_1
xr_b_gq r_b_n2 r_b_qn vss vss vnwp vdd own sky130_fd_sc_hd__nand2_2
.ends haisram6_trim
