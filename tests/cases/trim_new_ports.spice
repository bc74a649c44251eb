.subckt haisram6 clk vdd vss
* made up: the top after the port change of the timing block, the decoder and the column i/o
xwell vnwp vdd vss haisram6_wellbias
xsel own trim_start sel selb vnwp vdd vss haisram6_inselect
xtiming clk wq hold_en pd0 pd1 ftb go wrp wrpb wde wdeb rde rdeb kon konb pdis hld hldb len lenb vnwp vdd vss haisram6_timing
xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss haisram6_decoder
xftbias c0 c1 c2 cb0 cb1 cb2 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_ftbias
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_array
xio0 bl0 dq0 dqb0 pdis wde wdeb rde rdeb kon konb dout0 vnwp vdd vss haisram6_colio
xio1 bl1 dq1 dqb1 pdis wde wdeb rde rdeb kon konb dout1 vnwp vdd vss haisram6_colio
xio2 bl2 dq2 dqb2 pdis wde wdeb rde rdeb kon konb dout2 vnwp vdd vss haisram6_colio
xio3 bl3 dq3 dqb3 pdis wde wdeb rde rdeb kon konb dout3 vnwp vdd vss haisram6_colio
xio4 bl4 dq4 dqb4 pdis wde wdeb rde rdeb kon konb dout4 vnwp vdd vss haisram6_colio
xio5 bl5 dq5 dqb5 pdis wde wdeb rde rdeb kon konb dout5 vnwp vdd vss haisram6_colio
xio6 bl6 dq6 dqb6 pdis wde wdeb rde rdeb kon konb dout6 vnwp vdd vss haisram6_colio
xio7 bl7 dq7 dqb7 pdis wde wdeb rde rdeb kon konb dout7 vnwp vdd vss haisram6_colio
xio8 bl8 dq8 dqb8 pdis wde wdeb rde rdeb kon konb dout8 vnwp vdd vss haisram6_colio
xio9 bl9 dq9 dqb9 pdis wde wdeb rde rdeb kon konb dout9 vnwp vdd vss haisram6_colio
xio10 bl10 dq10 dqb10 pdis wde wdeb rde rdeb kon konb dout10 vnwp vdd vss haisram6_colio
xio11 bl11 dq11 dqb11 pdis wde wdeb rde rdeb kon konb dout11 vnwp vdd vss haisram6_colio
xio12 bl12 dq12 dqb12 pdis wde wdeb rde rdeb kon konb dout12 vnwp vdd vss haisram6_colio
xio13 bl13 dq13 dqb13 pdis wde wdeb rde rdeb kon konb dout13 vnwp vdd vss haisram6_colio
xio14 bl14 dq14 dqb14 pdis wde wdeb rde rdeb kon konb dout14 vnwp vdd vss haisram6_colio
xio15 bl15 dq15 dqb15 pdis wde wdeb rde rdeb kon konb dout15 vnwp vdd vss haisram6_colio
cwpdis pdis vss 15f
.ends haisram6

.subckt haisram6_decoder a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss
* made up: the decoder after the port change, with a row-and-write select of its own
xsel0 ab0 ab1 ab2 ab3 vss vss vnwp vdd rowb0 sky130_fd_sc_hd__nand4_1
xrow0 rowb0 vss vss vnwp vdd row0 sky130_fd_sc_hd__inv_4
xrws0 row0 wq vss vss vnwp vdd rwb0 sky130_fd_sc_hd__nand2_1
xrw0 rwb0 vss vss vnwp vdd rw0 sky130_fd_sc_hd__inv_2
xwlb0 go row0 vss vss vnwp vdd wlb0 sky130_fd_sc_hd__nand2_4
xwlx0 go rw0 vss vss vnwp vdd wlx0 sky130_fd_sc_hd__nand2_4
xwl0 wlx0 vss vss vnwp vdd wl0 sky130_fd_sc_hd__inv_16
xsel1 a0 ab1 ab2 ab3 vss vss vnwp vdd rowb1 sky130_fd_sc_hd__nand4_1
xrow1 rowb1 vss vss vnwp vdd row1 sky130_fd_sc_hd__inv_4
xrws1 row1 wq vss vss vnwp vdd rwb1 sky130_fd_sc_hd__nand2_1
xrw1 rwb1 vss vss vnwp vdd rw1 sky130_fd_sc_hd__inv_2
xwlb1 go row1 vss vss vnwp vdd wlb1 sky130_fd_sc_hd__nand2_4
xwlx1 go rw1 vss vss vnwp vdd wlx1 sky130_fd_sc_hd__nand2_4
xwl1 wlx1 vss vss vnwp vdd wl1 sky130_fd_sc_hd__inv_16
xsel2 ab0 a1 ab2 ab3 vss vss vnwp vdd rowb2 sky130_fd_sc_hd__nand4_1
xrow2 rowb2 vss vss vnwp vdd row2 sky130_fd_sc_hd__inv_4
xrws2 row2 wq vss vss vnwp vdd rwb2 sky130_fd_sc_hd__nand2_1
xrw2 rwb2 vss vss vnwp vdd rw2 sky130_fd_sc_hd__inv_2
xwlb2 go row2 vss vss vnwp vdd wlb2 sky130_fd_sc_hd__nand2_4
xwlx2 go rw2 vss vss vnwp vdd wlx2 sky130_fd_sc_hd__nand2_4
xwl2 wlx2 vss vss vnwp vdd wl2 sky130_fd_sc_hd__inv_16
xsel3 a0 a1 ab2 ab3 vss vss vnwp vdd rowb3 sky130_fd_sc_hd__nand4_1
xrow3 rowb3 vss vss vnwp vdd row3 sky130_fd_sc_hd__inv_4
xrws3 row3 wq vss vss vnwp vdd rwb3 sky130_fd_sc_hd__nand2_1
xrw3 rwb3 vss vss vnwp vdd rw3 sky130_fd_sc_hd__inv_2
xwlb3 go row3 vss vss vnwp vdd wlb3 sky130_fd_sc_hd__nand2_4
xwlx3 go rw3 vss vss vnwp vdd wlx3 sky130_fd_sc_hd__nand2_4
xwl3 wlx3 vss vss vnwp vdd wl3 sky130_fd_sc_hd__inv_16
xsel4 ab0 ab1 a2 ab3 vss vss vnwp vdd rowb4 sky130_fd_sc_hd__nand4_1
xrow4 rowb4 vss vss vnwp vdd row4 sky130_fd_sc_hd__inv_4
xrws4 row4 wq vss vss vnwp vdd rwb4 sky130_fd_sc_hd__nand2_1
xrw4 rwb4 vss vss vnwp vdd rw4 sky130_fd_sc_hd__inv_2
xwlb4 go row4 vss vss vnwp vdd wlb4 sky130_fd_sc_hd__nand2_4
xwlx4 go rw4 vss vss vnwp vdd wlx4 sky130_fd_sc_hd__nand2_4
xwl4 wlx4 vss vss vnwp vdd wl4 sky130_fd_sc_hd__inv_16
xsel5 a0 ab1 a2 ab3 vss vss vnwp vdd rowb5 sky130_fd_sc_hd__nand4_1
xrow5 rowb5 vss vss vnwp vdd row5 sky130_fd_sc_hd__inv_4
xrws5 row5 wq vss vss vnwp vdd rwb5 sky130_fd_sc_hd__nand2_1
xrw5 rwb5 vss vss vnwp vdd rw5 sky130_fd_sc_hd__inv_2
xwlb5 go row5 vss vss vnwp vdd wlb5 sky130_fd_sc_hd__nand2_4
xwlx5 go rw5 vss vss vnwp vdd wlx5 sky130_fd_sc_hd__nand2_4
xwl5 wlx5 vss vss vnwp vdd wl5 sky130_fd_sc_hd__inv_16
xsel6 ab0 a1 a2 ab3 vss vss vnwp vdd rowb6 sky130_fd_sc_hd__nand4_1
xrow6 rowb6 vss vss vnwp vdd row6 sky130_fd_sc_hd__inv_4
xrws6 row6 wq vss vss vnwp vdd rwb6 sky130_fd_sc_hd__nand2_1
xrw6 rwb6 vss vss vnwp vdd rw6 sky130_fd_sc_hd__inv_2
xwlb6 go row6 vss vss vnwp vdd wlb6 sky130_fd_sc_hd__nand2_4
xwlx6 go rw6 vss vss vnwp vdd wlx6 sky130_fd_sc_hd__nand2_4
xwl6 wlx6 vss vss vnwp vdd wl6 sky130_fd_sc_hd__inv_16
xsel7 a0 a1 a2 ab3 vss vss vnwp vdd rowb7 sky130_fd_sc_hd__nand4_1
xrow7 rowb7 vss vss vnwp vdd row7 sky130_fd_sc_hd__inv_4
xrws7 row7 wq vss vss vnwp vdd rwb7 sky130_fd_sc_hd__nand2_1
xrw7 rwb7 vss vss vnwp vdd rw7 sky130_fd_sc_hd__inv_2
xwlb7 go row7 vss vss vnwp vdd wlb7 sky130_fd_sc_hd__nand2_4
xwlx7 go rw7 vss vss vnwp vdd wlx7 sky130_fd_sc_hd__nand2_4
xwl7 wlx7 vss vss vnwp vdd wl7 sky130_fd_sc_hd__inv_16
xsel8 ab0 ab1 ab2 a3 vss vss vnwp vdd rowb8 sky130_fd_sc_hd__nand4_1
xrow8 rowb8 vss vss vnwp vdd row8 sky130_fd_sc_hd__inv_4
xrws8 row8 wq vss vss vnwp vdd rwb8 sky130_fd_sc_hd__nand2_1
xrw8 rwb8 vss vss vnwp vdd rw8 sky130_fd_sc_hd__inv_2
xwlb8 go row8 vss vss vnwp vdd wlb8 sky130_fd_sc_hd__nand2_4
xwlx8 go rw8 vss vss vnwp vdd wlx8 sky130_fd_sc_hd__nand2_4
xwl8 wlx8 vss vss vnwp vdd wl8 sky130_fd_sc_hd__inv_16
xsel9 a0 ab1 ab2 a3 vss vss vnwp vdd rowb9 sky130_fd_sc_hd__nand4_1
xrow9 rowb9 vss vss vnwp vdd row9 sky130_fd_sc_hd__inv_4
xrws9 row9 wq vss vss vnwp vdd rwb9 sky130_fd_sc_hd__nand2_1
xrw9 rwb9 vss vss vnwp vdd rw9 sky130_fd_sc_hd__inv_2
xwlb9 go row9 vss vss vnwp vdd wlb9 sky130_fd_sc_hd__nand2_4
xwlx9 go rw9 vss vss vnwp vdd wlx9 sky130_fd_sc_hd__nand2_4
xwl9 wlx9 vss vss vnwp vdd wl9 sky130_fd_sc_hd__inv_16
xsel10 ab0 a1 ab2 a3 vss vss vnwp vdd rowb10 sky130_fd_sc_hd__nand4_1
xrow10 rowb10 vss vss vnwp vdd row10 sky130_fd_sc_hd__inv_4
xrws10 row10 wq vss vss vnwp vdd rwb10 sky130_fd_sc_hd__nand2_1
xrw10 rwb10 vss vss vnwp vdd rw10 sky130_fd_sc_hd__inv_2
xwlb10 go row10 vss vss vnwp vdd wlb10 sky130_fd_sc_hd__nand2_4
xwlx10 go rw10 vss vss vnwp vdd wlx10 sky130_fd_sc_hd__nand2_4
xwl10 wlx10 vss vss vnwp vdd wl10 sky130_fd_sc_hd__inv_16
xsel11 a0 a1 ab2 a3 vss vss vnwp vdd rowb11 sky130_fd_sc_hd__nand4_1
xrow11 rowb11 vss vss vnwp vdd row11 sky130_fd_sc_hd__inv_4
xrws11 row11 wq vss vss vnwp vdd rwb11 sky130_fd_sc_hd__nand2_1
xrw11 rwb11 vss vss vnwp vdd rw11 sky130_fd_sc_hd__inv_2
xwlb11 go row11 vss vss vnwp vdd wlb11 sky130_fd_sc_hd__nand2_4
xwlx11 go rw11 vss vss vnwp vdd wlx11 sky130_fd_sc_hd__nand2_4
xwl11 wlx11 vss vss vnwp vdd wl11 sky130_fd_sc_hd__inv_16
xsel12 ab0 ab1 a2 a3 vss vss vnwp vdd rowb12 sky130_fd_sc_hd__nand4_1
xrow12 rowb12 vss vss vnwp vdd row12 sky130_fd_sc_hd__inv_4
xrws12 row12 wq vss vss vnwp vdd rwb12 sky130_fd_sc_hd__nand2_1
xrw12 rwb12 vss vss vnwp vdd rw12 sky130_fd_sc_hd__inv_2
xwlb12 go row12 vss vss vnwp vdd wlb12 sky130_fd_sc_hd__nand2_4
xwlx12 go rw12 vss vss vnwp vdd wlx12 sky130_fd_sc_hd__nand2_4
xwl12 wlx12 vss vss vnwp vdd wl12 sky130_fd_sc_hd__inv_16
xsel13 a0 ab1 a2 a3 vss vss vnwp vdd rowb13 sky130_fd_sc_hd__nand4_1
xrow13 rowb13 vss vss vnwp vdd row13 sky130_fd_sc_hd__inv_4
xrws13 row13 wq vss vss vnwp vdd rwb13 sky130_fd_sc_hd__nand2_1
xrw13 rwb13 vss vss vnwp vdd rw13 sky130_fd_sc_hd__inv_2
xwlb13 go row13 vss vss vnwp vdd wlb13 sky130_fd_sc_hd__nand2_4
xwlx13 go rw13 vss vss vnwp vdd wlx13 sky130_fd_sc_hd__nand2_4
xwl13 wlx13 vss vss vnwp vdd wl13 sky130_fd_sc_hd__inv_16
xsel14 ab0 a1 a2 a3 vss vss vnwp vdd rowb14 sky130_fd_sc_hd__nand4_1
xrow14 rowb14 vss vss vnwp vdd row14 sky130_fd_sc_hd__inv_4
xrws14 row14 wq vss vss vnwp vdd rwb14 sky130_fd_sc_hd__nand2_1
xrw14 rwb14 vss vss vnwp vdd rw14 sky130_fd_sc_hd__inv_2
xwlb14 go row14 vss vss vnwp vdd wlb14 sky130_fd_sc_hd__nand2_4
xwlx14 go rw14 vss vss vnwp vdd wlx14 sky130_fd_sc_hd__nand2_4
xwl14 wlx14 vss vss vnwp vdd wl14 sky130_fd_sc_hd__inv_16
xsel15 a0 a1 a2 a3 vss vss vnwp vdd rowb15 sky130_fd_sc_hd__nand4_1
xrow15 rowb15 vss vss vnwp vdd row15 sky130_fd_sc_hd__inv_4
xrws15 row15 wq vss vss vnwp vdd rwb15 sky130_fd_sc_hd__nand2_1
xrw15 rwb15 vss vss vnwp vdd rw15 sky130_fd_sc_hd__inv_2
xwlb15 go row15 vss vss vnwp vdd wlb15 sky130_fd_sc_hd__nand2_4
xwlx15 go rw15 vss vss vnwp vdd wlx15 sky130_fd_sc_hd__nand2_4
xwl15 wlx15 vss vss vnwp vdd wl15 sky130_fd_sc_hd__inv_16
.ends haisram6_decoder
