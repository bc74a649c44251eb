.subckt haisram6_decoder a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq clk pul wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss
* row select, active low
* nand4_1: its falling edge starts the new row and only loads one inv_4 input
* every kit cell costs about 0.8 MB and 6 us of cpu per device in ngspice, so only the stages that missed a clock
* phase at slow or sf on vnwp are above the _4 size
xsel0 ab0 ab1 ab2 ab3 vss vss vnwp vdd rowb0 sky130_fd_sc_hd__nand4_1
xsel1 a0 ab1 ab2 ab3 vss vss vnwp vdd rowb1 sky130_fd_sc_hd__nand4_1
xsel2 ab0 a1 ab2 ab3 vss vss vnwp vdd rowb2 sky130_fd_sc_hd__nand4_1
xsel3 a0 a1 ab2 ab3 vss vss vnwp vdd rowb3 sky130_fd_sc_hd__nand4_1
xsel4 ab0 ab1 a2 ab3 vss vss vnwp vdd rowb4 sky130_fd_sc_hd__nand4_1
xsel5 a0 ab1 a2 ab3 vss vss vnwp vdd rowb5 sky130_fd_sc_hd__nand4_1
xsel6 ab0 a1 a2 ab3 vss vss vnwp vdd rowb6 sky130_fd_sc_hd__nand4_1
xsel7 a0 a1 a2 ab3 vss vss vnwp vdd rowb7 sky130_fd_sc_hd__nand4_1
xsel8 ab0 ab1 ab2 a3 vss vss vnwp vdd rowb8 sky130_fd_sc_hd__nand4_1
xsel9 a0 ab1 ab2 a3 vss vss vnwp vdd rowb9 sky130_fd_sc_hd__nand4_1
xsel10 ab0 a1 ab2 a3 vss vss vnwp vdd rowb10 sky130_fd_sc_hd__nand4_1
xsel11 a0 a1 ab2 a3 vss vss vnwp vdd rowb11 sky130_fd_sc_hd__nand4_1
xsel12 ab0 ab1 a2 a3 vss vss vnwp vdd rowb12 sky130_fd_sc_hd__nand4_1
xsel13 a0 ab1 a2 a3 vss vss vnwp vdd rowb13 sky130_fd_sc_hd__nand4_1
xsel14 ab0 a1 a2 a3 vss vss vnwp vdd rowb14 sky130_fd_sc_hd__nand4_1
xsel15 a0 a1 a2 a3 vss vss vnwp vdd rowb15 sky130_fd_sc_hd__nand4_1

* row select, active high
* inv_4 is the one rising kit stage after the latches, and carries a nand3_4 and a nand4_4 input
* inv_2 took 13.3 us of the 15.25 us low phase at sf
xrow0 rowb0 vss vss vnwp vdd row0 sky130_fd_sc_hd__inv_4
xrow1 rowb1 vss vss vnwp vdd row1 sky130_fd_sc_hd__inv_4
xrow2 rowb2 vss vss vnwp vdd row2 sky130_fd_sc_hd__inv_4
xrow3 rowb3 vss vss vnwp vdd row3 sky130_fd_sc_hd__inv_4
xrow4 rowb4 vss vss vnwp vdd row4 sky130_fd_sc_hd__inv_4
xrow5 rowb5 vss vss vnwp vdd row5 sky130_fd_sc_hd__inv_4
xrow6 rowb6 vss vss vnwp vdd row6 sky130_fd_sc_hd__inv_4
xrow7 rowb7 vss vss vnwp vdd row7 sky130_fd_sc_hd__inv_4
xrow8 rowb8 vss vss vnwp vdd row8 sky130_fd_sc_hd__inv_4
xrow9 rowb9 vss vss vnwp vdd row9 sky130_fd_sc_hd__inv_4
xrow10 rowb10 vss vss vnwp vdd row10 sky130_fd_sc_hd__inv_4
xrow11 rowb11 vss vss vnwp vdd row11 sky130_fd_sc_hd__inv_4
xrow12 rowb12 vss vss vnwp vdd row12 sky130_fd_sc_hd__inv_4
xrow13 rowb13 vss vss vnwp vdd row13 sky130_fd_sc_hd__inv_4
xrow14 rowb14 vss vss vnwp vdd row14 sky130_fd_sc_hd__inv_4
xrow15 rowb15 vss vss vnwp vdd row15 sky130_fd_sc_hd__inv_4

* wlb drivers
* clk on input a, the top of the stack, so the lower nodes are already discharged when it rises
* nand3_4, the largest nand3: clk to wlb is the only kit stage of the read path, 16 tg pmos gates and wire,
* and its three-nfet stack still takes about 1.2 us at slow; nand3_2 took 2.1 us and its rise missed the next edge at sf
xwlb0 clk pul row0 vss vss vnwp vdd wlb0 sky130_fd_sc_hd__nand3_4
xwlb1 clk pul row1 vss vss vnwp vdd wlb1 sky130_fd_sc_hd__nand3_4
xwlb2 clk pul row2 vss vss vnwp vdd wlb2 sky130_fd_sc_hd__nand3_4
xwlb3 clk pul row3 vss vss vnwp vdd wlb3 sky130_fd_sc_hd__nand3_4
xwlb4 clk pul row4 vss vss vnwp vdd wlb4 sky130_fd_sc_hd__nand3_4
xwlb5 clk pul row5 vss vss vnwp vdd wlb5 sky130_fd_sc_hd__nand3_4
xwlb6 clk pul row6 vss vss vnwp vdd wlb6 sky130_fd_sc_hd__nand3_4
xwlb7 clk pul row7 vss vss vnwp vdd wlb7 sky130_fd_sc_hd__nand3_4
xwlb8 clk pul row8 vss vss vnwp vdd wlb8 sky130_fd_sc_hd__nand3_4
xwlb9 clk pul row9 vss vss vnwp vdd wlb9 sky130_fd_sc_hd__nand3_4
xwlb10 clk pul row10 vss vss vnwp vdd wlb10 sky130_fd_sc_hd__nand3_4
xwlb11 clk pul row11 vss vss vnwp vdd wlb11 sky130_fd_sc_hd__nand3_4
xwlb12 clk pul row12 vss vss vnwp vdd wlb12 sky130_fd_sc_hd__nand3_4
xwlb13 clk pul row13 vss vss vnwp vdd wlb13 sky130_fd_sc_hd__nand3_4
xwlb14 clk pul row14 vss vss vnwp vdd wlb14 sky130_fd_sc_hd__nand3_4
xwlb15 clk pul row15 vss vss vnwp vdd wlb15 sky130_fd_sc_hd__nand3_4

* wl drivers
* nand4_4 because its rise into the inv_16 input sets when wl falls after clk
xwlx0 clk pul row0 wq vss vss vnwp vdd wlx0 sky130_fd_sc_hd__nand4_4
xwlx1 clk pul row1 wq vss vss vnwp vdd wlx1 sky130_fd_sc_hd__nand4_4
xwlx2 clk pul row2 wq vss vss vnwp vdd wlx2 sky130_fd_sc_hd__nand4_4
xwlx3 clk pul row3 wq vss vss vnwp vdd wlx3 sky130_fd_sc_hd__nand4_4
xwlx4 clk pul row4 wq vss vss vnwp vdd wlx4 sky130_fd_sc_hd__nand4_4
xwlx5 clk pul row5 wq vss vss vnwp vdd wlx5 sky130_fd_sc_hd__nand4_4
xwlx6 clk pul row6 wq vss vss vnwp vdd wlx6 sky130_fd_sc_hd__nand4_4
xwlx7 clk pul row7 wq vss vss vnwp vdd wlx7 sky130_fd_sc_hd__nand4_4
xwlx8 clk pul row8 wq vss vss vnwp vdd wlx8 sky130_fd_sc_hd__nand4_4
xwlx9 clk pul row9 wq vss vss vnwp vdd wlx9 sky130_fd_sc_hd__nand4_4
xwlx10 clk pul row10 wq vss vss vnwp vdd wlx10 sky130_fd_sc_hd__nand4_4
xwlx11 clk pul row11 wq vss vss vnwp vdd wlx11 sky130_fd_sc_hd__nand4_4
xwlx12 clk pul row12 wq vss vss vnwp vdd wlx12 sky130_fd_sc_hd__nand4_4
xwlx13 clk pul row13 wq vss vss vnwp vdd wlx13 sky130_fd_sc_hd__nand4_4
xwlx14 clk pul row14 wq vss vss vnwp vdd wlx14 sky130_fd_sc_hd__nand4_4
xwlx15 clk pul row15 wq vss vss vnwp vdd wlx15 sky130_fd_sc_hd__nand4_4
* inv_16: wl rises into 16 tg nfet gates of l 0.5 and wire, about 40 ff; inv_4 did not reach 90% in the high phase at sf
xwl0 wlx0 vss vss vnwp vdd wl0 sky130_fd_sc_hd__inv_16
xwl1 wlx1 vss vss vnwp vdd wl1 sky130_fd_sc_hd__inv_16
xwl2 wlx2 vss vss vnwp vdd wl2 sky130_fd_sc_hd__inv_16
xwl3 wlx3 vss vss vnwp vdd wl3 sky130_fd_sc_hd__inv_16
xwl4 wlx4 vss vss vnwp vdd wl4 sky130_fd_sc_hd__inv_16
xwl5 wlx5 vss vss vnwp vdd wl5 sky130_fd_sc_hd__inv_16
xwl6 wlx6 vss vss vnwp vdd wl6 sky130_fd_sc_hd__inv_16
xwl7 wlx7 vss vss vnwp vdd wl7 sky130_fd_sc_hd__inv_16
xwl8 wlx8 vss vss vnwp vdd wl8 sky130_fd_sc_hd__inv_16
xwl9 wlx9 vss vss vnwp vdd wl9 sky130_fd_sc_hd__inv_16
xwl10 wlx10 vss vss vnwp vdd wl10 sky130_fd_sc_hd__inv_16
xwl11 wlx11 vss vss vnwp vdd wl11 sky130_fd_sc_hd__inv_16
xwl12 wlx12 vss vss vnwp vdd wl12 sky130_fd_sc_hd__inv_16
xwl13 wlx13 vss vss vnwp vdd wl13 sky130_fd_sc_hd__inv_16
xwl14 wlx14 vss vss vnwp vdd wl14 sky130_fd_sc_hd__inv_16
xwl15 wlx15 vss vss vnwp vdd wl15 sky130_fd_sc_hd__inv_16
.ends haisram6_decoder
