.subckt haisram6_timing clk wq hold_en pd0 pd1 ftb pul wrp wrpb wde wdeb rde rdeb pdis hld hldb len lenb vnwp vdd vss
* write flag
* minimum inverter, one gate load
xnwqb wqb wq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwqb wqb wq vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica cell count from pd
* pd 0 to 3 enables 4, 3, 2 and 1 cells
* static pins, so minimum gates; series devices doubled
xnpa1 pdn pd0 pda vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpa2 pda pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppa1 pdn pd0 vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppa2 pdn pd1 vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndis1 dis1 pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdis1 dis1 pdn vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpo1 pdo pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpo2 pdo pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppo1 pdo pd0 pdc vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xppo2 pdc pd1 vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xndis3 dis3 pdo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdis3 dis3 pdo vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica cells that hold 1
* pull-up and tg pmos copy the cell's sizes and must follow them; the tg nfet stays off as on a read
* a disabled cell has its pull-up off and floats, because a cell holding 0 on rwlb would pull rbl down at fs
xrpu0 rq0 vss vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrpd0 rq0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xrtp0 rbl rwlb rq0 vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrtn0 rbl vss rq0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xrpu1 rq1 dis1 vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrpd1 rq1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xrtp1 rbl rwlb rq1 vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrtn1 rbl vss rq1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xrpu2 rq2 pd1 vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrpd2 rq2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xrtp2 rbl rwlb rq2 vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrtn2 rbl vss rq2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xrpu3 rq3 dis3 vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrpd3 rq3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xrtp3 rbl rwlb rq3 vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrtn3 rbl vss rq3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* replica bitline load
* a column of unselected cells, the column i/o and the wire, then a mim cap
* 14 um by 14 um makes four cells take about four times as long as one cell on a real bitline, to cover a cell 2.7 times weaker
xrload0 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload1 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload2 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload3 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload4 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload5 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload6 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload7 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload8 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload9 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload10 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload11 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload12 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload13 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload14 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
xrload15 rbl vss vdd vdd vss vnwp vss haisram6_bitcell
cwrbl rbl vss 15f
xcrbl rbl vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* pre-discharge, 1 um like the column's
xnrdis rbl pdis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica bitline sense
* minimum sizes, like a sense inverter, so the threshold tracks
xnrsb rsb rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprsb rsb rbl vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrs rs rsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprs rs rsb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica wordline
* the decoder's own driver cells and a row of cells as load
xrwlb clk pul vdd vss vss vnwp vdd rwlb sky130_fd_sc_hd__nand3_2
xrwlx clk pul vdd wq vss vss vnwp vdd rwlx sky130_fd_sc_hd__nand4_2
xrwl rwlx vss vss vnwp vdd rwl sky130_fd_sc_hd__inv_4
xrrow0 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow1 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow2 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow3 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow4 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow5 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow6 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow7 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow8 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow9 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow10 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow11 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow12 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow13 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow14 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
xrrow15 vss rwl rwlb vdd vss vnwp vss haisram6_bitcell
cwrwl rwl vss 10f
cwrwlb rwlb vss 10f

* replica wordline sense
* rwlbon and rwlon stay high until rwlb is near vdd and rwl near vss, so that the real rows are off first
* rwlup rises only once rwl is near vdd, so that a write pulse covers the slow rise of wl
* 4:1 width and l 0.5 on the weak side set the skewed thresholds
xnrwlbon rwlbon rwlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprwlbon rwlbon rwlb vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrwlonb rwlonb rwl vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprwlonb rwlonb rwl vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrwlon rwlon rwlonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprwlon rwlon rwlonb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrwlupb rwlupb rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprwlupb rwlupb rwl vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrwlup rwlup rwlupb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprwlup rwlup rwlupb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write replicas
* column copies with their own rails, one written with 1 and one with 0 on every write through the same
* narrow pair and ftb, because the slower polarity differs between corners (1 at slow and sf, 0 at fs)
* the access devices copy the cell's tg and must follow it
xwa wrq wrqb wvvdd wvgnd vnwp vss haisram6_halfcell
xwb wrqb wrq wvvdd wvgnd vnwp vss haisram6_halfcell
xwtn wbl rwl wrq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xwtp wbl rwlb wrq vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.145 as=0.29 pd=1.29 ps=2.58
xwload1 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload2 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload3 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload4 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload5 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload6 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload7 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload8 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload9 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload10 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload11 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload12 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload13 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload14 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwload15 wbl vss vdd wvvdd wvgnd vnwp vss haisram6_bitcell
xwrails wvvdd wvgnd wrp wrpb hld hldb ftb vnwp vdd vss haisram6_rails
xwio wbl vdd vss pdis wde wdeb vss vdd wdout vnwp vdd vss haisram6_colio
cwwbl wbl vss 6f
cwwvdd wvvdd vss 6f
cwwgnd wvgnd vss 6f
xza zrq zrqb zvvdd zvgnd vnwp vss haisram6_halfcell
xzb zrqb zrq zvvdd zvgnd vnwp vss haisram6_halfcell
xztn zbl rwl zrq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xztp zbl rwlb zrq vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.145 as=0.29 pd=1.29 ps=2.58
xzload1 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload2 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload3 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload4 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload5 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload6 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload7 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload8 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload9 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload10 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload11 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload12 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload13 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload14 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzload15 zbl vss vdd zvvdd zvgnd vnwp vss haisram6_bitcell
xzrails zvvdd zvgnd wrp wrpb hld hldb ftb vnwp vdd vss haisram6_rails
xzio zbl vss vdd pdis wde wdeb vss vdd zdout vnwp vdd vss haisram6_colio
cwzbl zbl vss 6f
cwzvdd zvvdd vss 6f
cwzgnd zvgnd vss 6f

* replica reset while idle
* wrq to 0 and zrq to 1 while pdis holds the bitlines, so each write flips both replicas
* a pair of 1 um switches on both storage nodes outdrives the cell within the low phase
xnwr wrq pdis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwr wrqb pdisb vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzr zrqb pdis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpzr zrq pdisb vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica write done
* wflip = wrq and zrqb, high once both replicas hold their new bits
xnwf1 wfa wrq wfc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwf2 wfc zrqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwf1 wfa wrq vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwf2 wfa zrqb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwf3 wflip wfa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwf3 wflip wfa vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pulse latch
* pulx = not(clk and ((rs and wqb) or (wflip and rwlup) or done)); clk low resets it
* reads end on the replica bitline, writes on the replica write once wl is up
* 1 um stacks, 1.68 um series pfets; done drives the 12 um pul inverter
xnp1 pulx clk pa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp2 pa done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp3 pa rs pb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp4 pb wqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp5 pa wflip pq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp6 pq rwlup vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp1 pulx clk vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpp2 pulx done pc vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpp3 pc rs pcc vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpp4 pc wqb pcc vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpp5 pcc wflip vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpp6 pcc rwlup vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xndone done pulx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdone done pulx vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pul driver
* 4 um and 8 um: pul carries 17 nand3_2 and 17 nand4_2 inputs
xnpul pul done vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppul pul done vdd vnwp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wordline activity
* act = clk or either replica line still on
* internal node, minimum nfets and 1.68 um for the three series pfets
xnac1 actb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnac2 actb rwlbon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnac3 actb rwlon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpac1 actb clk pe vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpac2 pe rwlbon pf vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpac3 pf rwlon vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnact act actb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpact act actb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write driver enable
* 1 um nand, it drives wdeb for 16 write drivers as well
xnwd1 wdeb wq pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwd2 pg act vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwd1 wdeb wq vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwd2 wdeb act vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um and 2 um for 16 write drivers
xnwde wde wdeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwde wde wdeb vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre-discharge and latch enable
* both return only after wde is off; clk pulls them down directly at the rising edge
* internal nand, 0.84 um
xnpb1 pdisb actb ph vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpb2 ph wdeb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppb1 pdisb actb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppb2 pdisb wdeb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2 um clk nfet and 4 um series pfets for 16 pre-discharge gates
xnpd1 pdis clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpd2 pdis pdisb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppd1 pdis clk pi vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppd2 pi pdisb vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same gate for the 48 latch tg gates
xnle1 len clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnle2 len pdisb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xple1 len clk pj vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xple2 pj pdisb vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlenb lenb len vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplenb lenb len vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold while idle
* hldb carries the 16 columns' hold diodes and narrow headers, about 1.7 pF
* 4 um pfets bring it up within a few us of hold_en falling at the slow corner
xnhd1 hldb hold_en pk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhd2 pk pdis vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphd1 hldb hold_en vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphd2 hldb pdis vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 um and 2 um for 16 rail blocks
xnhld hld hldb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphld hld hldb vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write rails
* 1.5 um stack of three, internal node
xnwr1 wrpx wq pl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnwr2 pl clk pm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnwr3 pm pul vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpwr1 wrpx wq vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwr2 wrpx clk vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwr3 wrpx pul vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um and 4 um for 16 rail blocks; wrpb also drives the 20 um top switch of the footer bias
xnwrp wrp wrpx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwrp wrp wrpx vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwrpb wrpb wrp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwrpb wrpb wrp vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* read output enable
* 1.5 um stack of three, it drives rdeb for 16 tri-state drivers as well
xnrd1 rdeb wqb pn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrd2 pn clk po vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrd3 po pul vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprd1 rdeb wqb vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprd2 rdeb clk vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprd3 rdeb pul vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um and 2 um for 16 tri-state drivers
xnrde rde rdeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprde rde rdeb vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends haisram6_timing
