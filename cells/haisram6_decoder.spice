.subckt haisram6_decoder a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq clk pul wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd vss
* row select, active low
* nand4_1: a deselected row rises into the inv_2 through one hvt pfet, the slow edge of this stage
* drivers are held to _1 to _4 sizes because the kit models cost about 0.8 MB and 6 us of cpu per device in ngspice,
* which sets what the benches can afford; no kit size closes the rising edges at slow and sf anyway
xsel0 ab0 ab1 ab2 ab3 vss vss vdd vdd rowb0 sky130_fd_sc_hd__nand4_1
xsel1 a0 ab1 ab2 ab3 vss vss vdd vdd rowb1 sky130_fd_sc_hd__nand4_1
xsel2 ab0 a1 ab2 ab3 vss vss vdd vdd rowb2 sky130_fd_sc_hd__nand4_1
xsel3 a0 a1 ab2 ab3 vss vss vdd vdd rowb3 sky130_fd_sc_hd__nand4_1
xsel4 ab0 ab1 a2 ab3 vss vss vdd vdd rowb4 sky130_fd_sc_hd__nand4_1
xsel5 a0 ab1 a2 ab3 vss vss vdd vdd rowb5 sky130_fd_sc_hd__nand4_1
xsel6 ab0 a1 a2 ab3 vss vss vdd vdd rowb6 sky130_fd_sc_hd__nand4_1
xsel7 a0 a1 a2 ab3 vss vss vdd vdd rowb7 sky130_fd_sc_hd__nand4_1
xsel8 ab0 ab1 ab2 a3 vss vss vdd vdd rowb8 sky130_fd_sc_hd__nand4_1
xsel9 a0 ab1 ab2 a3 vss vss vdd vdd rowb9 sky130_fd_sc_hd__nand4_1
xsel10 ab0 a1 ab2 a3 vss vss vdd vdd rowb10 sky130_fd_sc_hd__nand4_1
xsel11 a0 a1 ab2 a3 vss vss vdd vdd rowb11 sky130_fd_sc_hd__nand4_1
xsel12 ab0 ab1 a2 a3 vss vss vdd vdd rowb12 sky130_fd_sc_hd__nand4_1
xsel13 a0 ab1 a2 a3 vss vss vdd vdd rowb13 sky130_fd_sc_hd__nand4_1
xsel14 ab0 a1 a2 a3 vss vss vdd vdd rowb14 sky130_fd_sc_hd__nand4_1
xsel15 a0 a1 a2 a3 vss vss vdd vdd rowb15 sky130_fd_sc_hd__nand4_1

* row select, active high
* inv_2 is the one rising kit stage after the latches, and carries a nand3_2 and a nand4_2 input
xrow0 rowb0 vss vss vdd vdd row0 sky130_fd_sc_hd__inv_2
xrow1 rowb1 vss vss vdd vdd row1 sky130_fd_sc_hd__inv_2
xrow2 rowb2 vss vss vdd vdd row2 sky130_fd_sc_hd__inv_2
xrow3 rowb3 vss vss vdd vdd row3 sky130_fd_sc_hd__inv_2
xrow4 rowb4 vss vss vdd vdd row4 sky130_fd_sc_hd__inv_2
xrow5 rowb5 vss vss vdd vdd row5 sky130_fd_sc_hd__inv_2
xrow6 rowb6 vss vss vdd vdd row6 sky130_fd_sc_hd__inv_2
xrow7 rowb7 vss vss vdd vdd row7 sky130_fd_sc_hd__inv_2
xrow8 rowb8 vss vss vdd vdd row8 sky130_fd_sc_hd__inv_2
xrow9 rowb9 vss vss vdd vdd row9 sky130_fd_sc_hd__inv_2
xrow10 rowb10 vss vss vdd vdd row10 sky130_fd_sc_hd__inv_2
xrow11 rowb11 vss vss vdd vdd row11 sky130_fd_sc_hd__inv_2
xrow12 rowb12 vss vss vdd vdd row12 sky130_fd_sc_hd__inv_2
xrow13 rowb13 vss vss vdd vdd row13 sky130_fd_sc_hd__inv_2
xrow14 rowb14 vss vss vdd vdd row14 sky130_fd_sc_hd__inv_2
xrow15 rowb15 vss vss vdd vdd row15 sky130_fd_sc_hd__inv_2

* wlb drivers
* clk on input a, the top of the stack, so the lower nodes are already discharged when it rises
* nand3_2: clk to wlb is the only kit stage of the read path, 16 tg pmos gates and wire
xwlb0 clk pul row0 vss vss vdd vdd wlb0 sky130_fd_sc_hd__nand3_2
xwlb1 clk pul row1 vss vss vdd vdd wlb1 sky130_fd_sc_hd__nand3_2
xwlb2 clk pul row2 vss vss vdd vdd wlb2 sky130_fd_sc_hd__nand3_2
xwlb3 clk pul row3 vss vss vdd vdd wlb3 sky130_fd_sc_hd__nand3_2
xwlb4 clk pul row4 vss vss vdd vdd wlb4 sky130_fd_sc_hd__nand3_2
xwlb5 clk pul row5 vss vss vdd vdd wlb5 sky130_fd_sc_hd__nand3_2
xwlb6 clk pul row6 vss vss vdd vdd wlb6 sky130_fd_sc_hd__nand3_2
xwlb7 clk pul row7 vss vss vdd vdd wlb7 sky130_fd_sc_hd__nand3_2
xwlb8 clk pul row8 vss vss vdd vdd wlb8 sky130_fd_sc_hd__nand3_2
xwlb9 clk pul row9 vss vss vdd vdd wlb9 sky130_fd_sc_hd__nand3_2
xwlb10 clk pul row10 vss vss vdd vdd wlb10 sky130_fd_sc_hd__nand3_2
xwlb11 clk pul row11 vss vss vdd vdd wlb11 sky130_fd_sc_hd__nand3_2
xwlb12 clk pul row12 vss vss vdd vdd wlb12 sky130_fd_sc_hd__nand3_2
xwlb13 clk pul row13 vss vss vdd vdd wlb13 sky130_fd_sc_hd__nand3_2
xwlb14 clk pul row14 vss vss vdd vdd wlb14 sky130_fd_sc_hd__nand3_2
xwlb15 clk pul row15 vss vss vdd vdd wlb15 sky130_fd_sc_hd__nand3_2

* wl drivers
* nand4_2 because its rise into the inv_4 input sets when wl falls after clk
xwlx0 clk pul row0 wq vss vss vdd vdd wlx0 sky130_fd_sc_hd__nand4_2
xwlx1 clk pul row1 wq vss vss vdd vdd wlx1 sky130_fd_sc_hd__nand4_2
xwlx2 clk pul row2 wq vss vss vdd vdd wlx2 sky130_fd_sc_hd__nand4_2
xwlx3 clk pul row3 wq vss vss vdd vdd wlx3 sky130_fd_sc_hd__nand4_2
xwlx4 clk pul row4 wq vss vss vdd vdd wlx4 sky130_fd_sc_hd__nand4_2
xwlx5 clk pul row5 wq vss vss vdd vdd wlx5 sky130_fd_sc_hd__nand4_2
xwlx6 clk pul row6 wq vss vss vdd vdd wlx6 sky130_fd_sc_hd__nand4_2
xwlx7 clk pul row7 wq vss vss vdd vdd wlx7 sky130_fd_sc_hd__nand4_2
xwlx8 clk pul row8 wq vss vss vdd vdd wlx8 sky130_fd_sc_hd__nand4_2
xwlx9 clk pul row9 wq vss vss vdd vdd wlx9 sky130_fd_sc_hd__nand4_2
xwlx10 clk pul row10 wq vss vss vdd vdd wlx10 sky130_fd_sc_hd__nand4_2
xwlx11 clk pul row11 wq vss vss vdd vdd wlx11 sky130_fd_sc_hd__nand4_2
xwlx12 clk pul row12 wq vss vss vdd vdd wlx12 sky130_fd_sc_hd__nand4_2
xwlx13 clk pul row13 wq vss vss vdd vdd wlx13 sky130_fd_sc_hd__nand4_2
xwlx14 clk pul row14 wq vss vss vdd vdd wlx14 sky130_fd_sc_hd__nand4_2
xwlx15 clk pul row15 wq vss vss vdd vdd wlx15 sky130_fd_sc_hd__nand4_2
* inv_4: wl rises into 16 tg nfet gates of l 0.5 and wire, about 40 ff, in about 0.5 us at tt
xwl0 wlx0 vss vss vdd vdd wl0 sky130_fd_sc_hd__inv_4
xwl1 wlx1 vss vss vdd vdd wl1 sky130_fd_sc_hd__inv_4
xwl2 wlx2 vss vss vdd vdd wl2 sky130_fd_sc_hd__inv_4
xwl3 wlx3 vss vss vdd vdd wl3 sky130_fd_sc_hd__inv_4
xwl4 wlx4 vss vss vdd vdd wl4 sky130_fd_sc_hd__inv_4
xwl5 wlx5 vss vss vdd vdd wl5 sky130_fd_sc_hd__inv_4
xwl6 wlx6 vss vss vdd vdd wl6 sky130_fd_sc_hd__inv_4
xwl7 wlx7 vss vss vdd vdd wl7 sky130_fd_sc_hd__inv_4
xwl8 wlx8 vss vss vdd vdd wl8 sky130_fd_sc_hd__inv_4
xwl9 wlx9 vss vss vdd vdd wl9 sky130_fd_sc_hd__inv_4
xwl10 wlx10 vss vss vdd vdd wl10 sky130_fd_sc_hd__inv_4
xwl11 wlx11 vss vss vdd vdd wl11 sky130_fd_sc_hd__inv_4
xwl12 wlx12 vss vss vdd vdd wl12 sky130_fd_sc_hd__inv_4
xwl13 wlx13 vss vss vdd vdd wl13 sky130_fd_sc_hd__inv_4
xwl14 wlx14 vss vss vdd vdd wl14 sky130_fd_sc_hd__inv_4
xwl15 wlx15 vss vss vdd vdd wl15 sky130_fd_sc_hd__inv_4
.ends haisram6_decoder
