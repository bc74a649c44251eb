periph_timing: pulse against the replica for each pd, write pulse, enable order and latch closure
.param per=30.5176u half=15.2588u tr=5n
vdd vdd 0 {vdd}
vss vss 0 0

* stimulus
vclk clks 0 pulse(0 {vdd} {half} {tr} {tr} {half-tr} {per})
rclk clks clk 1k
* pd 0, 1, 2, 3 in the four reads, 0 in the write
vpd0 pd0s 0 pwl(0.0000u 0 30.5176u 0 30.5226u {vdd} 61.0352u {vdd} 61.0402u 0 91.5528u 0 91.5578u {vdd} 122.0704u {vdd} 122.0754u 0)
rpd0 pd0s pd0 1k
vpd1 pd1s 0 pwl(0.0000u 0 61.0352u 0 61.0402u {vdd} 122.0704u {vdd} 122.0754u 0)
rpd1 pd1s pd1 1k
* four reads of row 0, then a write of row 15; the pins move 1 us after the write's rising edge, as a system may
vaddr addrs 0 pwl(0.0000u 0 122.0704u 0 122.0754u {vdd} 138.3292u {vdd} 138.3342u 0)
vwe wes 0 pwl(0.0000u 0 122.0704u 0 122.0754u {vdd} 138.3292u {vdd} 138.3342u 0)
raddr0 addrs pin0 1k
raddr1 addrs pin1 1k
raddr2 addrs pin2 1k
raddr3 addrs pin3 1k
rwe wes wepin 1k
* hold_en low: the release rule keeps it low for 15 us before any access
vhold holds 0 0
rhold holds hold_en 1k

* latches, select fixed on the pins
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

xwell vnwp vdd vss haisram6_wellbias
xtim clk wq hold_en pd0 pd1 ftb pul wrp wrpb wde wdeb rde rdeb pdis hld hldb len lenb vnwp vdd vss haisram6_timing
xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq clk pul wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss haisram6_decoder
xftbias c0 c1 c2 cb0 cb1 cb2 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_ftbias

* rows 0 and 15 carry 15 more cells, the others wire only
.subckt rowload wl wlb vnwp vdd vss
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
xc14 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc15 vss wl wlb vdd vss vnwp vss haisram6_bitcell
.ends rowload
xload0 wl0 wlb0 vnwp vdd vss rowload
xload15 wl15 wlb15 vnwp vdd vss rowload
cwl0 wl0 vss 10f
cwlb0 wlb0 vss 10f
cwl1 wl1 vss 10f
cwlb1 wlb1 vss 10f
cwl2 wl2 vss 10f
cwlb2 wlb2 vss 10f
cwl3 wl3 vss 10f
cwlb3 wlb3 vss 10f
cwl4 wl4 vss 10f
cwlb4 wlb4 vss 10f
cwl5 wl5 vss 10f
cwlb5 wlb5 vss 10f
cwl6 wl6 vss 10f
cwlb6 wlb6 vss 10f
cwl7 wl7 vss 10f
cwlb7 wlb7 vss 10f
cwl8 wl8 vss 10f
cwlb8 wlb8 vss 10f
cwl9 wl9 vss 10f
cwlb9 wlb9 vss 10f
cwl10 wl10 vss 10f
cwlb10 wlb10 vss 10f
cwl11 wl11 vss 10f
cwlb11 wlb11 vss 10f
cwl12 wl12 vss 10f
cwlb12 wlb12 vss 10f
cwl13 wl13 vss 10f
cwlb13 wlb13 vss 10f
cwl14 wl14 vss 10f
cwlb14 wlb14 vss 10f
cwl15 wl15 vss 10f
cwlb15 wlb15 vss 10f

* one real column and its i/o: cell 0 holds 1 and is read, cell 15 holds 0 and is written with 1
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_column
xio bl dq dqb pdis wde wdeb rde rdeb dout vnwp vdd vss haisram6_colio
xdoutload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
vdin dins 0 {vdd}
rdin dins dinpin 1k

* wire and gate estimates for the other 15 columns
cwlen len vss 30f
cwlenb lenb vss 30f
cwpdis pdis vss 20f
cwwde wde vss 20f
cwwdeb wdeb vss 20f
cwrde rde vss 20f
cwrdeb rdeb vss 20f
cwwrp wrp vss 20f
cwwrpb wrpb vss 40f
cwhld hld vss 20f
cwhldb hldb vss 20f
cwftb ftb vss 20f

.tran 50n 167.8468u
.save v(vnwp) v(vdd) v(clk) v(pul) v(bl) v(xtim.rbl) v(wl15) v(wlb15) v(wlb0) v(len) v(wq) v(pdis) v(wde) v(xcol.xcell15.q) v(xtim.wflip) v(xtim.wrq) v(xtim.zrq)
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
meas tran vnwp_avg avg v(vnwp) from=1u to=15u
let bias_mv = (v(vdd)[0] - vnwp_avg)*1000
echo "well_bias_mv = $&bias_mv"
let v1 = 0.1*v(vdd)[0]
meas tran pf0 when v(pul)=$&vh fall=1 td=15.2588u
meas tran bl0 when v(bl)=$&vh rise=1 td=15.2588u
let pulse0 = (min(pf0, 30.5176e-6) - 15.2588e-6)*1e6
let margin0 = pulse0 - (bl0 - 15.2588e-6)*1e6
echo "pulse_pd0_us = $&pulse0"
echo "margin_pd0_us = $&margin0"
meas tran rb0 when v(xtim.rbl)=$&vh rise=1 td=15.2588u
let ratio0 = (rb0 - 15.2588e-6)/(bl0 - 15.2588e-6)
echo "replica_ratio_pd0 = $&ratio0"
meas tran pf1 when v(pul)=$&vh fall=1 td=45.7764u
meas tran bl1 when v(bl)=$&vh rise=1 td=45.7764u
let pulse1 = (min(pf1, 61.0352e-6) - 45.7764e-6)*1e6
let margin1 = pulse1 - (bl1 - 45.7764e-6)*1e6
echo "pulse_pd1_us = $&pulse1"
echo "margin_pd1_us = $&margin1"
meas tran rb1 when v(xtim.rbl)=$&vh rise=1 td=45.7764u
let ratio1 = (rb1 - 45.7764e-6)/(bl1 - 45.7764e-6)
echo "replica_ratio_pd1 = $&ratio1"
meas tran pf2 when v(pul)=$&vh fall=1 td=76.2940u
meas tran bl2 when v(bl)=$&vh rise=1 td=76.2940u
let pulse2 = (min(pf2, 91.5528e-6) - 76.2940e-6)*1e6
let margin2 = pulse2 - (bl2 - 76.2940e-6)*1e6
echo "pulse_pd2_us = $&pulse2"
echo "margin_pd2_us = $&margin2"
meas tran rb2 when v(xtim.rbl)=$&vh rise=1 td=76.2940u
let ratio2 = (rb2 - 76.2940e-6)/(bl2 - 76.2940e-6)
echo "replica_ratio_pd2 = $&ratio2"
meas tran pf3 when v(pul)=$&vh fall=1 td=106.8116u
meas tran bl3 when v(bl)=$&vh rise=1 td=106.8116u
let pulse3 = (min(pf3, 122.0704e-6) - 106.8116e-6)*1e6
let margin3 = pulse3 - (bl3 - 106.8116e-6)*1e6
echo "pulse_pd3_us = $&pulse3"
echo "margin_pd3_us = $&margin3"
meas tran rb3 when v(xtim.rbl)=$&vh rise=1 td=106.8116u
let ratio3 = (rb3 - 106.8116e-6)/(bl3 - 106.8116e-6)
echo "replica_ratio_pd3 = $&ratio3"
meas tran tw when v(wlb0)=$&vh fall=1 td=15.2588u
meas tran tp when v(pdis)=$&vh fall=1 td=15.2588u
meas tran tr when v(xtim.rbl)=$&vh rise=1 td=15.2588u
let wlb_us = (tw - 15.2588e-6)*1e6
let pdis_us = (tp - 15.2588e-6)*1e6
let bl_us = (bl0 - 15.2588e-6)*1e6
let rbl_us = (tr - 15.2588e-6)*1e6
echo "wlb_us = $&wlb_us"
echo "pdis_us = $&pdis_us"
echo "bl_us = $&bl_us"
echo "rbl_pd0_us = $&rbl_us"
* write
meas tran wup when v(wl15)=$&v9 rise=1 td=137.3292u
meas tran wpf when v(pul)=$&vh fall=1 td=137.3292u
meas tran woff when v(wl15)=$&v1 fall=1 td=137.3292u
meas tran wboff when v(wlb15)=$&v9 rise=1 td=137.3292u
meas tran lopen when v(len)=$&vh rise=1 td=137.3292u
meas tran pdrise when v(pdis)=$&vh rise=1 td=137.3292u
meas tran wdeoff when v(wde)=$&vh fall=1 td=137.3292u
meas tran wqfall when v(wq)=$&vh fall=1 td=137.3292u
let wpulse = (min(wpf, 152.5880e-6) - 137.3292e-6)*1e6
let wl_up_us = (wup - 137.3292e-6)*1e6
let write_margin_us = wpulse - wl_up_us
let rowoff = max(woff, wboff)
let row_off_us = (rowoff - 137.3292e-6)*1e6
let len_margin_us = (lopen - rowoff)*1e6
let wq_margin_us = (wqfall - rowoff)*1e6
let wde_margin_us = (wdeoff - rowoff)*1e6
let pdis_margin_us = (pdrise - wdeoff)*1e6
meas tran wflip when v(xcol.xcell15.q)=$&vh rise=1 td=137.3292u
meas tran rflip when v(xtim.wflip)=$&vh rise=1 td=137.3292u
let flip_us = (wflip - 137.3292e-6)*1e6
let replica_flip_us = (rflip - 137.3292e-6)*1e6
let flip_margin_us = wpulse - flip_us
echo "write_flip_us = $&flip_us"
echo "replica_flip_us = $&replica_flip_us"
echo "flip_margin_us = $&flip_margin_us"
echo "write_pulse_us = $&wpulse"
echo "wl_up_us = $&wl_up_us"
echo "write_margin_us = $&write_margin_us"
echo "row_off_us = $&row_off_us"
echo "len_margin_us = $&len_margin_us"
echo "wq_margin_us = $&wq_margin_us"
echo "wde_margin_us = $&wde_margin_us"
echo "pdis_margin_us = $&pdis_margin_us"
.endc
.end
