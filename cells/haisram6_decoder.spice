.subckt haisram6_decoder a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss
* row select, active low
* nand4_2: its falling edge through four series nfets starts the new row, and with nand4_1 the row select
* settled 9.5 us after the latches opened at slow, 2.4 us before the next edge
* every kit cell costs about 0.8 MB and 6 us of cpu per device in ngspice, so only the stages that missed a clock
* phase at slow or sf on vnwp are above the _4 size
xsel0 ab0 ab1 ab2 ab3 vss vss vnwp vdd rowb0 sky130_fd_sc_hd__nand4_2
xsel1 a0 ab1 ab2 ab3 vss vss vnwp vdd rowb1 sky130_fd_sc_hd__nand4_2
xsel2 ab0 a1 ab2 ab3 vss vss vnwp vdd rowb2 sky130_fd_sc_hd__nand4_2
xsel3 a0 a1 ab2 ab3 vss vss vnwp vdd rowb3 sky130_fd_sc_hd__nand4_2
xsel4 ab0 ab1 a2 ab3 vss vss vnwp vdd rowb4 sky130_fd_sc_hd__nand4_2
xsel5 a0 ab1 a2 ab3 vss vss vnwp vdd rowb5 sky130_fd_sc_hd__nand4_2
xsel6 ab0 a1 a2 ab3 vss vss vnwp vdd rowb6 sky130_fd_sc_hd__nand4_2
xsel7 a0 a1 a2 ab3 vss vss vnwp vdd rowb7 sky130_fd_sc_hd__nand4_2
xsel8 ab0 ab1 ab2 a3 vss vss vnwp vdd rowb8 sky130_fd_sc_hd__nand4_2
xsel9 a0 ab1 ab2 a3 vss vss vnwp vdd rowb9 sky130_fd_sc_hd__nand4_2
xsel10 ab0 a1 ab2 a3 vss vss vnwp vdd rowb10 sky130_fd_sc_hd__nand4_2
xsel11 a0 a1 ab2 a3 vss vss vnwp vdd rowb11 sky130_fd_sc_hd__nand4_2
xsel12 ab0 ab1 a2 a3 vss vss vnwp vdd rowb12 sky130_fd_sc_hd__nand4_2
xsel13 a0 ab1 a2 a3 vss vss vnwp vdd rowb13 sky130_fd_sc_hd__nand4_2
xsel14 ab0 a1 a2 a3 vss vss vnwp vdd rowb14 sky130_fd_sc_hd__nand4_2
xsel15 a0 a1 a2 a3 vss vss vnwp vdd rowb15 sky130_fd_sc_hd__nand4_2

* row select, active high
* inv_4 is the one rising kit stage after the latches, and carries a nand2_8 input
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

* row and write select
* rw = row and wq, settled from the latches while go is low, so the wl driver sees only go move at the edge
* a nor2_4 on rowb, so a deselect falls through its nfet; nand2_2 into inv_4 took 7.2 us to deselect at sf
* inv_16 for wq because its complement carries 16 nor2_4 inputs
xwqb wq vss vss vnwp vdd wqb sky130_fd_sc_hd__inv_16
xrw0 rowb0 wqb vss vss vnwp vdd rw0 sky130_fd_sc_hd__nor2_4
xrw1 rowb1 wqb vss vss vnwp vdd rw1 sky130_fd_sc_hd__nor2_4
xrw2 rowb2 wqb vss vss vnwp vdd rw2 sky130_fd_sc_hd__nor2_4
xrw3 rowb3 wqb vss vss vnwp vdd rw3 sky130_fd_sc_hd__nor2_4
xrw4 rowb4 wqb vss vss vnwp vdd rw4 sky130_fd_sc_hd__nor2_4
xrw5 rowb5 wqb vss vss vnwp vdd rw5 sky130_fd_sc_hd__nor2_4
xrw6 rowb6 wqb vss vss vnwp vdd rw6 sky130_fd_sc_hd__nor2_4
xrw7 rowb7 wqb vss vss vnwp vdd rw7 sky130_fd_sc_hd__nor2_4
xrw8 rowb8 wqb vss vss vnwp vdd rw8 sky130_fd_sc_hd__nor2_4
xrw9 rowb9 wqb vss vss vnwp vdd rw9 sky130_fd_sc_hd__nor2_4
xrw10 rowb10 wqb vss vss vnwp vdd rw10 sky130_fd_sc_hd__nor2_4
xrw11 rowb11 wqb vss vss vnwp vdd rw11 sky130_fd_sc_hd__nor2_4
xrw12 rowb12 wqb vss vss vnwp vdd rw12 sky130_fd_sc_hd__nor2_4
xrw13 rowb13 wqb vss vss vnwp vdd rw13 sky130_fd_sc_hd__nor2_4
xrw14 rowb14 wqb vss vss vnwp vdd rw14 sky130_fd_sc_hd__nor2_4
xrw15 rowb15 wqb vss vss vnwp vdd rw15 sky130_fd_sc_hd__nor2_4

* wlb drivers
* go on input a, the top of the stack, so the lower node is already discharged when it rises
* nand2_8: its fall starts every read and its rise after the pulse sets when the old row is off; 16 tg pmos gates and wire
xwlb0 go row0 vss vss vnwp vdd wlb0 sky130_fd_sc_hd__nand2_8
xwlb1 go row1 vss vss vnwp vdd wlb1 sky130_fd_sc_hd__nand2_8
xwlb2 go row2 vss vss vnwp vdd wlb2 sky130_fd_sc_hd__nand2_8
xwlb3 go row3 vss vss vnwp vdd wlb3 sky130_fd_sc_hd__nand2_8
xwlb4 go row4 vss vss vnwp vdd wlb4 sky130_fd_sc_hd__nand2_8
xwlb5 go row5 vss vss vnwp vdd wlb5 sky130_fd_sc_hd__nand2_8
xwlb6 go row6 vss vss vnwp vdd wlb6 sky130_fd_sc_hd__nand2_8
xwlb7 go row7 vss vss vnwp vdd wlb7 sky130_fd_sc_hd__nand2_8
xwlb8 go row8 vss vss vnwp vdd wlb8 sky130_fd_sc_hd__nand2_8
xwlb9 go row9 vss vss vnwp vdd wlb9 sky130_fd_sc_hd__nand2_8
xwlb10 go row10 vss vss vnwp vdd wlb10 sky130_fd_sc_hd__nand2_8
xwlb11 go row11 vss vss vnwp vdd wlb11 sky130_fd_sc_hd__nand2_8
xwlb12 go row12 vss vss vnwp vdd wlb12 sky130_fd_sc_hd__nand2_8
xwlb13 go row13 vss vss vnwp vdd wlb13 sky130_fd_sc_hd__nand2_8
xwlb14 go row14 vss vss vnwp vdd wlb14 sky130_fd_sc_hd__nand2_8
xwlb15 go row15 vss vss vnwp vdd wlb15 sky130_fd_sc_hd__nand2_8

* wl drivers
* a nand2 on go and the settled row and write select, since the nand4 stack with clk took 7.5 us to 90% of wl at slow
* nand2_8, because its rise into the inv_16 input is the fall of wl, 4.7 us at sf with nand2_4
xwlx0 go rw0 vss vss vnwp vdd wlx0 sky130_fd_sc_hd__nand2_8
xwlx1 go rw1 vss vss vnwp vdd wlx1 sky130_fd_sc_hd__nand2_8
xwlx2 go rw2 vss vss vnwp vdd wlx2 sky130_fd_sc_hd__nand2_8
xwlx3 go rw3 vss vss vnwp vdd wlx3 sky130_fd_sc_hd__nand2_8
xwlx4 go rw4 vss vss vnwp vdd wlx4 sky130_fd_sc_hd__nand2_8
xwlx5 go rw5 vss vss vnwp vdd wlx5 sky130_fd_sc_hd__nand2_8
xwlx6 go rw6 vss vss vnwp vdd wlx6 sky130_fd_sc_hd__nand2_8
xwlx7 go rw7 vss vss vnwp vdd wlx7 sky130_fd_sc_hd__nand2_8
xwlx8 go rw8 vss vss vnwp vdd wlx8 sky130_fd_sc_hd__nand2_8
xwlx9 go rw9 vss vss vnwp vdd wlx9 sky130_fd_sc_hd__nand2_8
xwlx10 go rw10 vss vss vnwp vdd wlx10 sky130_fd_sc_hd__nand2_8
xwlx11 go rw11 vss vss vnwp vdd wlx11 sky130_fd_sc_hd__nand2_8
xwlx12 go rw12 vss vss vnwp vdd wlx12 sky130_fd_sc_hd__nand2_8
xwlx13 go rw13 vss vss vnwp vdd wlx13 sky130_fd_sc_hd__nand2_8
xwlx14 go rw14 vss vss vnwp vdd wlx14 sky130_fd_sc_hd__nand2_8
xwlx15 go rw15 vss vss vnwp vdd wlx15 sky130_fd_sc_hd__nand2_8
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
