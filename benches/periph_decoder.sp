periph_decoder: latches and decoder, settling in the low phase and clk to wlb/wl
.param per=30.5176u half=15.2588u tr=5n
vdd vdd 0 {vdd}
vss vss 0 0

* well bias and the rest of the macro's well load
* the search's kit cells and 14 rows of cells, with drawn junction areas; the decoder's own cells are above
xbias vnwp vdd vss haisram6_wellbias
xkit vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=600
xcell vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=336
xtg vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=56
xhead vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16
xwell vss vnwp sky130_fd_pr__model__parasitic__diode_ps2dn area=3000 perim=1600

* clock, latch enable, select
vclk clks 0 pulse(0 {vdd} {half} {tr} {tr} {half-tr} {per})
rclk clks clk 1k
* len follows clk low here; the timing block keeps it low longer, which the timing bench covers
vlen lens 0 pulse({vdd} 0 {half} {tr} {tr} {half-tr} {per})
rlen lens len 1k
vlenb lenbs 0 pulse(0 {vdd} {half} {tr} {tr} {half-tr} {per})
rlenb lenbs lenb 1k
vsel sels 0 0
rsel sels sel 1k
vselb selbs 0 {vdd}
rselb selbs selb 1k

* address 0, then 15 from the first falling edge, then 0 again from the second
vaddr addrs 0 pwl(0 0 {per} 0 {per+tr} {vdd} {2*per} {vdd} {2*per+tr} 0)
* read in the first access, write in the second
vwe wes 0 pwl(0 0 {per} 0 {per+tr} {vdd})
raddr0 addrs pin0 1k
raddr1 addrs pin1 1k
raddr2 addrs pin2 1k
raddr3 addrs pin3 1k
rwe wes wepin 1k

* latches
xlat0 pin0 vss sel selb len lenb a0 ab0 vnwp vdd vss haisram6_inlatch
xlat1 pin1 vss sel selb len lenb a1 ab1 vnwp vdd vss haisram6_inlatch
xlat2 pin2 vss sel selb len lenb a2 ab2 vnwp vdd vss haisram6_inlatch
xlat3 pin3 vss sel selb len lenb a3 ab3 vnwp vdd vss haisram6_inlatch
xlatwe wepin vss sel selb len lenb wq wqb vnwp vdd vss haisram6_inlatch

* go follows clk here; the timing block starts it later, which the timing bench covers
xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq clk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss haisram6_decoder

* row loads: 16 cells on the two rows measured, wire on every row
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
xc14 vss wl wlb vdd vss vnwp vss haisram6_bitcell
xc15 vss wl wlb vdd vss vnwp vss haisram6_bitcell
.ends rowload
xload0 wl0 wlb0 vnwp vdd vss rowload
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
xload15 wl15 wlb15 vnwp vdd vss rowload
cwl15 wl15 vss 10f
cwlb15 wlb15 vss 10f
* wq load: 16 nand4 inputs of the decoder already inside, plus the wire
cwwq wq vss 10f
cwa0 a0 vss 10f
cwa1 a1 vss 10f
cwa2 a2 vss 10f
cwa3 a3 vss 10f
cwab0 ab0 vss 10f
cwab1 ab1 vss 10f
cwab2 ab2 vss 10f
cwab3 ab3 vss 10f

* gmin 1 fS, because the default 1 pS across each junction would carry more than the well bias at 0 C
.option gmin=1e-15
.tran 50n {2*per+half+8u}
.save v(vdd) v(vnwp) v(clk) v(len) v(xdec.row0) v(xdec.row15) v(wlb0) v(wlb15) v(wl15) v(wl0)
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
let v1 = 0.1*v(vdd)[0]
* settling 0 to 15
meas tran t_len1 when v(len)=$&vh rise=1
meas tran t_new1 when v(xdec.row15)=$&v9 rise=1
meas tran t_old1 when v(xdec.row0)=$&v1 fall=1
* settling 15 to 0
meas tran t_len2 when v(len)=$&vh rise=2
meas tran t_new2 when v(xdec.row0)=$&v9 rise=1
meas tran t_old2 when v(xdec.row15)=$&v1 fall=1
* clk to wlb and wl
meas tran t_clk1 when v(clk)=$&vh rise=1
meas tran t_wlb0 when v(wlb0)=$&vh fall=1
meas tran t_clk2 when v(clk)=$&vh rise=2
meas tran t_wlb15 when v(wlb15)=$&vh fall=1
meas tran t_wl15 when v(wl15)=$&vh rise=1
meas tran t_wl15_full when v(wl15)=$&v9 rise=1
* row off again before the next rising edge
meas tran t_clk3 when v(clk)=$&vh rise=3
meas tran t_wlb0_off when v(wlb0)=$&v9 rise=1
meas tran t_wlb15_off when v(wlb15)=$&v9 rise=1
meas tran t_wl15_off when v(wl15)=$&v1 fall=1
let settle1 = max(t_new1, t_old1) - t_len1
let settle2 = max(t_new2, t_old2) - t_len2
let settle_us = max(settle1, settle2)*1e6
let settle_margin_us = (t_clk2 - max(t_new1, t_old1))*1e6
let wlb_read_us = (t_wlb0 - t_clk1)*1e6
let wlb_write_us = (t_wlb15 - t_clk2)*1e6
let wl_write_us = (t_wl15 - t_clk2)*1e6
let wl_full_us = (t_wl15_full - t_clk2)*1e6
let wlb_off_margin_us = min(t_clk2 - t_wlb0_off, t_clk3 - t_wlb15_off)*1e6
let wl_off_margin_us = (t_clk3 - t_wl15_off)*1e6
meas tran vnwp_mean avg v(vnwp) from=0 to=60u
let bias_mv = (v(vdd)[0] - vnwp_mean)*1e3
echo "bias_mv = $&bias_mv"
echo "settle_us = $&settle_us"
echo "wlb_read_us = $&wlb_read_us"
echo "wlb_write_us = $&wlb_write_us"
echo "wl_write_us = $&wl_write_us"
echo "wl_full_us = $&wl_full_us"
echo "wlb_off_margin_us = $&wlb_off_margin_us"
echo "wl_off_margin_us = $&wl_off_margin_us"
.endc
.end
