.subckt haisram6_timing clk wq hold_en pd0 pd1 ftb go wrp wrpb wde wdeb rde rdeb kon konb pdis hld hldb len lenb vnwp vdd vss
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
* 17 um by 17 um makes four cells cross 1.2 to 1.4 times later than the weak column, whose cell is 2.7 times
* weaker, so the read ends after its dout and keeper have settled at the hot corners too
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
xcrbl rbl vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* pre-discharge
* 10 um clears the capacitor within 2 us at the slow corner, since the replica sense must be low before the next edge
xnrdis rbl pdis vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica bitline sense
* the column's sense inverter, so the threshold tracks it
xnrsb rsb rbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprsb rsb rbl vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset while the bitline is held, as in the column, since the l 0.5 pfet alone took 7 us to lift rsb at sf
* and a stale rs set done at the next edge
xrsr1 rsbm pdisb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsr2 rsb rbl rsbm vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrs rs rsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprs rs rsb vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica wordline
* the row's own driver cells and load, selected in every access and written in every write
xrwlb go vdd vss vss vnwp vdd rwlb sky130_fd_sc_hd__nand2_8
xrwlx go wq vss vss vnwp vdd rwlx sky130_fd_sc_hd__nand2_8
xrwl rwlx vss vss vnwp vdd rwl sky130_fd_sc_hd__inv_16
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
* the array's wire load of a row
cwrwl rwl vss 11f
cwrwlb rwlb vss 11f

* replica wordline sense
* rwlbon and rwlon stay high until rwlb is near vdd and rwl near vss, so that the real rows are off first
* rwlup rises only once rwl is near vdd, so that a write pulse covers the slow rise of wl
* 4:1 width and l 0.5 on the weak side set the skewed thresholds
* except for rwlonb, whose pfet is l 0.15: at l 0.5 rwlon fell 7.8 us after rwl at sf,
* which held the end of every write past the row selects' settling
xnrwlbon rwlbon rwlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprwlbon rwlbon rwlb vdd vnwp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrwlonb rwlonb rwl vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprwlonb rwlonb rwl vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um nfet, so rwlon falls as soon as the slow rise of rwlonb passes a low threshold
xnrwlon rwlon rwlonb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprwlon rwlon rwlonb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xwio wbl vdd vss pdis wde wdeb vss vdd vdd vss wdout vnwp vdd vss haisram6_colio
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
xzio zbl vss vdd pdis wde wdeb vss vdd vdd vss zdout vnwp vdd vss haisram6_colio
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
* wflip = not wrqb and zrqb, taken from the nodes that regenerate, so that a replica counts as written only
* once its own latch has turned; on the written nodes the pulse ended while a slow mismatch cell was still
* short of its trip point, and at fs before the replica itself had flipped
* zrqb rises only to the drooped zvvdd, so its inverter has a wide nfet and trips low
xnzrn zrqn zrqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpzrn zrqn zrqb vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the long nfet on wrqb keeps wflip low until wrqb is near the raised wvgnd it falls to (0.08 to 0.2 V)
xnwf1 wflip zrqn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwf2 wflip wrqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwf1 wfa zrqn vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwf2 wflip wrqb wfa vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sizing: at ss, 0 C and 0.55 V the biased pfet conducts about 50 nA/um and the nfet 14 nA/um, so the
* control is built from nor gates with wide nfets, and every falling edge that starts the pulse has one nfet

* clock complement
xnclkb clkb clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpclkb clkb clk vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* end of access set term
* set = (done or not clk) and rwl down and wde and rde off
xnfin1 finb done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfin2 finb clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfin1 pf1 done vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfin2 finb clkb pf1 vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnset1 set finb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnset2 set rwlon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnset3 set wde vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnset4 set rde vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpset1 ps1 finb vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpset2 ps2 rwlon ps1 vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpset3 ps3 wde ps2 vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpset4 set rde ps3 vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* arm, set while clk is low on a stored end
* held until endst and set are both low, so the clear never meets a live set term
xnar1 armb endst na1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnar2 na1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnar3 armb arm na2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnar4 na2 endst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnar5 na2 set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpar1 pa1 endst vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar2 pa1 clkb vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar3 armb arm pa1 vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar4 armb endst pa2 vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar5 pa2 set pa1 vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* arm carries the series nfets and pfets of the three end state copies, about 60 ff
xnarm arm armb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparm arm armb vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* end of access state
* endst = not (clk and arm) and (set or endst); len and pdis are copies of the same gate
* clk and arm drive each copy's own series nfets, because a separate clear gate cost 0.3 us at slow
xnhx endx set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnhx2 endx endst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphx1 ph1 set vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphx2 endx endst ph1 vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnes1 endst clk ne1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnes2 ne1 arm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnes3 endst endx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpes1 pe1 clk vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpes2 pe1 arm vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpes3 endst endx pe1 vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch enable
* 16 um series nfets: len carries the 24 latches' tg gates and the wire, about 55 ff
xnlen1 len clk nl1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnlen2 nl1 arm vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnlen3 len endx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplen1 pl1 clk vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xplen2 pl1 arm vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xplen3 len endx pl1 vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnlenb lenb len vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplenb lenb len vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pre-discharge
* 12 um series nfets for 16 pre-discharge gates, the replica bitline's and the replica resets
xnpdis1 pdis clk np1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnpdis2 np1 arm vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnpdis3 pdis endx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppdis1 pp1 clk vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xppdis2 pp1 arm vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xppdis3 pdis endx pp1 vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpdisb pdisb pdis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppdisb pdisb pdis vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica row on
xnrof1 rowsoff rwlbon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnrof2 rowsoff rwlon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprof1 pr0 rwlbon vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprof2 rowsoff rwlon pr0 vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnron rowson rowsoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpron rowson rowsoff vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulse start condition
* ready = latches closed, pre-discharge off and the old row off (rwlb near vdd, rwl near vss); len stands for endst
xnry1 ready len vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnry2 ready pdis vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnry3 ready rowson vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpry1 pr1 len vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpry2 pr2 pdis pr1 vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpry3 ready rowson pr2 vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pulse state
* go = clk and not done and (go or ready); en is up long before ready, so ready reaches go through two stages
xnen1 en clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen2 en done vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpen1 pn1 clkb vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpen2 en done pn1 vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gob drives the go buffer alone, so its series nfets see one load
xngo1 gob en ng1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xngo2 ng1 go vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xngo3 ng1 ready vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpgo1 gob en vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpgo2 gob go pg1 vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgo3 pg1 ready vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 24 um each way: go carries 34 nand2_8 inputs and three nand2 gates here, about 0.7 pF
xngo go gob vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpgo go gob vdd vnwp sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* pulse end
* done = not len and ((rs and not wq) or (wflip and rwlup) or done)
* cleared through len, the input that holds ready low, so a cleared done never meets a live ready
xndx1 donex rs nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndx2 nd1 wqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndx3 donex wflip nd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndx4 nd2 rwlup vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndx5 donex done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdx1 pq1 rs vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdx2 pq1 wqb vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdx3 pq2 wflip pq1 vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdx4 pq2 rwlup pq1 vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdx5 donex done pq2 vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndn1 done len vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndn2 done donex vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn1 pq3 len vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn2 done donex pq3 vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* read output enables
* one chain from go, keeper enables first: at the end kon is up before rde falls, at the start down before rde rises
xnkon1 kon wqb nk1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkon2 nk1 go vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkon1 kon wqb vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkon2 kon go vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkonb konb kon vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkonb konb kon vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um each way for 16 tri-state drivers
xnrdeb rdeb konb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprdeb rdeb konb vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnrde rde rdeb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprde rde rdeb vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* write driver enable
* wde = wq and go; the bitlines stay clear of the pre-discharge until endst, which waits for rwl down
* wdeb carries 16 pfets of 4 um, wde 16 nfets of 4 um at l 0.5, about 0.3 pF
xnwdb1 wdeb wq nw1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwdb2 nw1 go vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpwdb1 wdeb wq vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpwdb2 wdeb go vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnwde wde wdeb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpwde wde wdeb vdd vnwp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* write rails, on for the write pulse
* 4 um for 16 rail blocks; wrpb also drives the 20 um top switch of the footer bias
xnwrb1 wrpb wq nw2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwrb2 nw2 go vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwrb1 wrpb wq vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwrb2 wrpb go vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwrp wrp wrpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwrp wrp wrpb vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends haisram6_timing
