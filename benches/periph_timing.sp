periph_timing: access cycle of the timing block and decoder, four accesses and four more reads
.param per=30.5176u half=15.2588u tr=5n
vdd vdd 0 {vdd}
vss vss 0 0

* clock, then the pins of each access from 1 us after the edge before it
* pd is a static pin, so it moves in the low phase
vclk clks 0 pulse(0 {vdd} {half} {tr} {tr} {half-tr} {per})
rclk clks clk 1k
vpin0 pin0s 0 pwl(0.0000u 0 16.2588u 0 16.2638u {vdd} 46.7764u {vdd} 46.7814u 0 77.2940u 0 77.2990u {vdd} 107.8116u {vdd} 107.8166u 0 199.3644u 0 199.3694u {vdd})
rpin0 pin0s pin0 1k
vpin1 pin1s 0 pwl(0.0000u 0 46.7764u 0 46.7814u {vdd} 138.3292u {vdd} 138.3342u 0 168.8468u 0 168.8518u {vdd})
rpin1 pin1s pin1 1k
vpin2 pin2s 0 pwl(0.0000u 0 16.2588u 0 16.2638u {vdd} 46.7764u {vdd} 46.7814u 0 77.2940u 0 77.2990u {vdd} 107.8116u {vdd} 107.8166u 0 199.3644u 0 199.3694u {vdd})
rpin2 pin2s pin2 1k
vpin3 pin3s 0 pwl(0.0000u 0 46.7764u 0 46.7814u {vdd} 138.3292u {vdd} 138.3342u 0 168.8468u 0 168.8518u {vdd})
rpin3 pin3s pin3 1k
vwepin wepins 0 pwl(0.0000u 0 46.7764u 0 46.7814u {vdd} 107.8116u {vdd} 107.8166u 0)
rwepin wepins wepin 1k
vdinpin dinpins 0 pwl(0.0000u 0 16.2588u 0 16.2638u {vdd} 77.2940u {vdd} 77.2990u 0 138.3292u 0 138.3342u {vdd} 168.8468u {vdd} 168.8518u 0 199.3644u 0 199.3694u {vdd})
rdinpin dinpins dinpin 1k
vpd0 pd0s 0 pwl(0.0000u 0 123.0704u 0 123.0754u {vdd} 153.5880u {vdd} 153.5930u 0 184.1056u 0 184.1106u {vdd})
rpd0 pd0s pd0 1k
vpd1 pd1s 0 pwl(0.0000u 0 153.5880u 0 153.5930u {vdd})
rpd1 pd1s pd1 1k
vhold holds 0 0
rhold holds hold_en 1k

* latches on the pins, footer code 2
vsel sels 0 0
vselb selbs 0 {vdd}
rsel sels sel 1k
rselb selbs selb 1k
xlat0 pin0 vss sel selb len lenb a0 ab0 vnwp vdd vss haisram6_inlatch
xlat1 pin1 vss sel selb len lenb a1 ab1 vnwp vdd vss haisram6_inlatch
xlat2 pin2 vss sel selb len lenb a2 ab2 vnwp vdd vss haisram6_inlatch
xlat3 pin3 vss sel selb len lenb a3 ab3 vnwp vdd vss haisram6_inlatch
xlatwe wepin vss sel selb len lenb wq wqb vnwp vdd vss haisram6_inlatch
xlatd dinpin vss sel selb len lenb dq dqb vnwp vdd vss haisram6_inlatch
xlatc0 vss vss sel selb len lenb c0 cb0 vnwp vdd vss haisram6_inlatch
xlatc1 vdd vss sel selb len lenb c1 cb1 vnwp vdd vss haisram6_inlatch
xlatc2 vss vss sel selb len lenb c2 cb2 vnwp vdd vss haisram6_inlatch
* the other 15 data latches on len and lenb
xlato0 vss vss sel selb len lenb lq0 lqb0 vnwp vdd vss haisram6_inlatch
xlato1 vss vss sel selb len lenb lq1 lqb1 vnwp vdd vss haisram6_inlatch
xlato2 vss vss sel selb len lenb lq2 lqb2 vnwp vdd vss haisram6_inlatch
xlato3 vss vss sel selb len lenb lq3 lqb3 vnwp vdd vss haisram6_inlatch
xlato4 vss vss sel selb len lenb lq4 lqb4 vnwp vdd vss haisram6_inlatch
xlato5 vss vss sel selb len lenb lq5 lqb5 vnwp vdd vss haisram6_inlatch
xlato6 vss vss sel selb len lenb lq6 lqb6 vnwp vdd vss haisram6_inlatch
xlato7 vss vss sel selb len lenb lq7 lqb7 vnwp vdd vss haisram6_inlatch
xlato8 vss vss sel selb len lenb lq8 lqb8 vnwp vdd vss haisram6_inlatch
xlato9 vss vss sel selb len lenb lq9 lqb9 vnwp vdd vss haisram6_inlatch
xlato10 vss vss sel selb len lenb lq10 lqb10 vnwp vdd vss haisram6_inlatch
xlato11 vss vss sel selb len lenb lq11 lqb11 vnwp vdd vss haisram6_inlatch
xlato12 vss vss sel selb len lenb lq12 lqb12 vnwp vdd vss haisram6_inlatch
xlato13 vss vss sel selb len lenb lq13 lqb13 vnwp vdd vss haisram6_inlatch
xlato14 vss vss sel selb len lenb lq14 lqb14 vnwp vdd vss haisram6_inlatch

xwell vnwp vdd vss haisram6_wellbias
xtim clk wq hold_en pd0 pd1 ftb go wrp wrpb wde wdeb rde rdeb kon konb pdis hld hldb len lenb vnwp vdd vss haisram6_timing
xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss haisram6_decoder
xftbias c0 c1 c2 cb0 cb1 cb2 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_ftbias

* accessed rows carry the other 14 columns' cells, every row the wire across 16 columns
.subckt rowload wl wlb vnwp vdd vss
xc0 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc1 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc2 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc3 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc4 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc5 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc6 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc7 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc8 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc9 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc10 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc11 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc12 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc13 vss wl wlb vdd vss vnwp vss haisram6_bitcell
.ends rowload
xload0 wl0 wlb0 vnwp vdd vss rowload
xload5 wl5 wlb5 vnwp vdd vss rowload
xload10 wl10 wlb10 vnwp vdd vss rowload
xload15 wl15 wlb15 vnwp vdd vss rowload
cwl0 wl0 vss 11f
cwlb0 wlb0 vss 11f
cwl1 wl1 vss 11f
cwlb1 wlb1 vss 11f
cwl2 wl2 vss 11f
cwlb2 wlb2 vss 11f
cwl3 wl3 vss 11f
cwlb3 wlb3 vss 11f
cwl4 wl4 vss 11f
cwlb4 wlb4 vss 11f
cwl5 wl5 vss 11f
cwlb5 wlb5 vss 11f
cwl6 wl6 vss 11f
cwlb6 wlb6 vss 11f
cwl7 wl7 vss 11f
cwlb7 wlb7 vss 11f
cwl8 wl8 vss 11f
cwlb8 wlb8 vss 11f
cwl9 wl9 vss 11f
cwlb9 wlb9 vss 11f
cwl10 wl10 vss 11f
cwlb10 wlb10 vss 11f
cwl11 wl11 vss 11f
cwlb11 wlb11 vss 11f
cwl12 wl12 vss 11f
cwlb12 wlb12 vss 11f
cwl13 wl13 vss 11f
cwlb13 wlb13 vss 11f
cwl14 wl14 vss 11f
cwlb14 wlb14 vss 11f
cwl15 wl15 vss 11f
cwlb15 wlb15 vss 11f

* two real columns: xcol as drawn, xweak with 75 fF more on its bitline for a cell about 2.7 times weaker
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_column
xio bl dq dqb pdis wde wdeb rde rdeb kon konb dout vnwp vdd vss haisram6_colio
xdoutload dout vss vss vnwp vdd doutb sky130_fd_sc_hd__inv_1
xweak blw wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_column
xiow blw dq dqb pdis wde wdeb rde rdeb kon konb doutw vnwp vdd vss haisram6_colio
xdoutwload doutw vss vss vnwp vdd doutwb sky130_fd_sc_hd__inv_1
cweak blw vss 75f
* the other 14 columns' i/o on the enables, each with its own bitline
xioo0 blo0 dq dqb pdis wde wdeb rde rdeb kon konb douto0 vnwp vdd vss haisram6_colio
cblo0 blo0 vss 12f
xioo1 blo1 dq dqb pdis wde wdeb rde rdeb kon konb douto1 vnwp vdd vss haisram6_colio
cblo1 blo1 vss 12f
xioo2 blo2 dq dqb pdis wde wdeb rde rdeb kon konb douto2 vnwp vdd vss haisram6_colio
cblo2 blo2 vss 12f
xioo3 blo3 dq dqb pdis wde wdeb rde rdeb kon konb douto3 vnwp vdd vss haisram6_colio
cblo3 blo3 vss 12f
xioo4 blo4 dq dqb pdis wde wdeb rde rdeb kon konb douto4 vnwp vdd vss haisram6_colio
cblo4 blo4 vss 12f
xioo5 blo5 dq dqb pdis wde wdeb rde rdeb kon konb douto5 vnwp vdd vss haisram6_colio
cblo5 blo5 vss 12f
xioo6 blo6 dq dqb pdis wde wdeb rde rdeb kon konb douto6 vnwp vdd vss haisram6_colio
cblo6 blo6 vss 12f
xioo7 blo7 dq dqb pdis wde wdeb rde rdeb kon konb douto7 vnwp vdd vss haisram6_colio
cblo7 blo7 vss 12f
xioo8 blo8 dq dqb pdis wde wdeb rde rdeb kon konb douto8 vnwp vdd vss haisram6_colio
cblo8 blo8 vss 12f
xioo9 blo9 dq dqb pdis wde wdeb rde rdeb kon konb douto9 vnwp vdd vss haisram6_colio
cblo9 blo9 vss 12f
xioo10 blo10 dq dqb pdis wde wdeb rde rdeb kon konb douto10 vnwp vdd vss haisram6_colio
cblo10 blo10 vss 12f
xioo11 blo11 dq dqb pdis wde wdeb rde rdeb kon konb douto11 vnwp vdd vss haisram6_colio
cblo11 blo11 vss 12f
xioo12 blo12 dq dqb pdis wde wdeb rde rdeb kon konb douto12 vnwp vdd vss haisram6_colio
cblo12 blo12 vss 12f
xioo13 blo13 dq dqb pdis wde wdeb rde rdeb kon konb douto13 vnwp vdd vss haisram6_colio
cblo13 blo13 vss 12f
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xweak.xcell0.q)={vdd} v(xweak.xcell0.qb)=0
.ic v(xweak.xcell1.q)={vdd} v(xweak.xcell1.qb)=0
.ic v(xweak.xcell2.q)=0 v(xweak.xcell2.qb)={vdd}
.ic v(xweak.xcell3.q)={vdd} v(xweak.xcell3.qb)=0
.ic v(xweak.xcell4.q)=0 v(xweak.xcell4.qb)={vdd}
.ic v(xweak.xcell5.q)=0 v(xweak.xcell5.qb)={vdd}
.ic v(xweak.xcell6.q)=0 v(xweak.xcell6.qb)={vdd}
.ic v(xweak.xcell7.q)={vdd} v(xweak.xcell7.qb)=0
.ic v(xweak.xcell8.q)=0 v(xweak.xcell8.qb)={vdd}
.ic v(xweak.xcell9.q)={vdd} v(xweak.xcell9.qb)=0
.ic v(xweak.xcell10.q)=0 v(xweak.xcell10.qb)={vdd}
.ic v(xweak.xcell11.q)={vdd} v(xweak.xcell11.qb)=0
.ic v(xweak.xcell12.q)=0 v(xweak.xcell12.qb)={vdd}
.ic v(xweak.xcell13.q)={vdd} v(xweak.xcell13.qb)=0
.ic v(xweak.xcell14.q)=0 v(xweak.xcell14.qb)={vdd}
.ic v(xweak.xcell15.q)={vdd} v(xweak.xcell15.qb)=0

* the other 14 columns' rails and footer gates, and the wire
cwwrp wrp vss 20f
cwwrpb wrpb vss 40f
cwhld hld vss 20f
cwhldb hldb vss 20f
cwftb ftb vss 20f
cwlen len vss 15f
cwlenb lenb vss 15f
cwpdis pdis vss 15f
cwwde wde vss 15f
cwwdeb wdeb vss 15f
cwrde rde vss 15f
cwrdeb rdeb vss 15f
cwkon kon vss 15f
cwkonb konb vss 15f

* gear, as the whole-macro decks, since the trapezoidal rule rang on dout and keep at fast
.option method=gear
.tran 50n 259.3996u
.save v(vdd) v(vnwp) v(clk) v(go) v(len) v(pdis) v(rde) v(kon) v(wde) v(wdeb) v(bl) v(blw) v(dout) v(doutw)
+ v(xio.keep) v(xiow.keep) v(xtim.rbl) v(xtim.wflip) v(xtim.rwl) v(xtim.rwlb) v(xtim.endst)
+ v(wl0) v(wlb0) v(wl5) v(wlb5) v(wl10) v(wlb10) v(wl15) v(wlb15)
+ v(xcol.xcell0.q) v(xcol.xcell5.q) v(xcol.xcell10.q) v(xcol.xcell15.q)
+ v(xweak.xcell0.q) v(xweak.xcell5.q) v(xweak.xcell10.q) v(xweak.xcell15.q)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata periph_timing.txt v(vdd) v(vnwp) v(clk) v(go) v(len) v(pdis) v(rde) v(kon) v(wde) v(wdeb) v(bl) v(blw) v(dout) v(doutw) v(xio.keep) v(xiow.keep) v(xtim.rbl) v(xtim.wflip) v(xtim.rwl) v(xtim.rwlb) v(xtim.endst) v(wl0) v(wlb0) v(wl5) v(wlb5) v(wl10) v(wlb10) v(wl15) v(wlb15) v(xcol.xcell0.q) v(xcol.xcell5.q) v(xcol.xcell10.q) v(xcol.xcell15.q) v(xweak.xcell0.q) v(xweak.xcell5.q) v(xweak.xcell10.q) v(xweak.xcell15.q)
.endc
.end
