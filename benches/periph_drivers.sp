periph_drivers: kit wordline driver options on vnwp, clk to wlb and wl, both edges
vdd vdd 0 {vdd}
vss vss 0 0

* well bias and the macro's well load
* the decoder's and the search's kit cells and the array, with drawn junction areas
xbias vnwp vdd vss haisram6_wellbias
xkit vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1270
xcell vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=384
xtg vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xhead vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16
xwell vss vnwp sky130_fd_pr__model__parasitic__diode_ps2dn area=3000 perim=1600

vclk clks 0 pulse(0 {vdd} 1u 5n 5n 15.25u 100u)
rclk clks clk 1k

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
xb2 clk vdd vdd vss vss vnwp vdd wlbb2 sky130_fd_sc_hd__nand3_2
xlb2 vss wlbb2 vnwp vdd vss rowload
cwb2 wlbb2 vss 10f
xb4 clk vdd vdd vss vss vnwp vdd wlbb4 sky130_fd_sc_hd__nand3_4
xlb4 vss wlbb4 vnwp vdd vss rowload
cwb4 wlbb4 vss 10f
xw2a clk vdd vdd vdd vss vss vnwp vdd wlxw2 sky130_fd_sc_hd__nand4_2
xw2b wlxw2 vss vss vnwp vdd wlw2 sky130_fd_sc_hd__inv_8
xlw2 wlw2 vdd vnwp vdd vss rowload
cww2 wlw2 vss 10f
xw4a clk vdd vdd vdd vss vss vnwp vdd wlxw4 sky130_fd_sc_hd__nand4_4
xw4b wlxw4 vss vss vnwp vdd wlw4 sky130_fd_sc_hd__inv_16
xlw4 wlw4 vdd vnwp vdd vss rowload
cww4 wlw4 vss 10f
xw5a clk vdd vdd vdd vss vss vnwp vdd wlxw5 sky130_fd_sc_hd__nand4_2
xw5b wlxw5 vss vss vnwp vdd wlw5 sky130_fd_sc_hd__inv_16
xlw5 wlw5 vdd vnwp vdd vss rowload
cww5 wlw5 vss 10f
xw6a clk vdd vdd vdd vss vss vnwp vdd wlxw6 sky130_fd_sc_hd__nand4_4
xw6b wlxw6 vss vss vnwp vdd wlw6 sky130_fd_sc_hd__inv_8
xlw6 wlw6 vdd vnwp vdd vss rowload
cww6 wlw6 vss 10f
* gmin 1 fS, because the default 1 pS across each junction would carry more than the well bias at 0 C
.option gmin=1e-15
.tran 50n 80u
.save v(vdd) v(vnwp) v(clk) v(wlbb2) v(wlbb4) v(wlw2) v(wlw4) v(wlw5) v(wlw6)
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
let v1 = 0.1*v(vdd)[0]
meas tran f_b2 when v(wlbb2)=$&vh fall=1
meas tran r_b2 when v(wlbb2)=$&v9 rise=1
meas tran f_b4 when v(wlbb4)=$&vh fall=1
meas tran r_b4 when v(wlbb4)=$&v9 rise=1
meas tran f_w2 when v(wlw2)=$&v9 rise=1
meas tran r_w2 when v(wlw2)=$&v1 fall=1
meas tran f_w4 when v(wlw4)=$&v9 rise=1
meas tran r_w4 when v(wlw4)=$&v1 fall=1
meas tran f_w5 when v(wlw5)=$&v9 rise=1
meas tran r_w5 when v(wlw5)=$&v1 fall=1
meas tran f_w6 when v(wlw6)=$&v9 rise=1
meas tran r_w6 when v(wlw6)=$&v1 fall=1
let on_b2 = (f_b2 - 1.0025e-6)*1e6
let off_b2 = (r_b2 - 16.2575e-6)*1e6
meas tran vnwp_mean avg v(vnwp) from=0 to=80u
let bias_mv = (v(vdd)[0] - vnwp_mean)*1e3
echo "bias_mv = $&bias_mv"
echo "on_b2_us = $&on_b2"
echo "off_b2_us = $&off_b2"
let on_b4 = (f_b4 - 1.0025e-6)*1e6
let off_b4 = (r_b4 - 16.2575e-6)*1e6
echo "on_b4_us = $&on_b4"
echo "off_b4_us = $&off_b4"
let on_w2 = (f_w2 - 1.0025e-6)*1e6
let off_w2 = (r_w2 - 16.2575e-6)*1e6
echo "on_w2_us = $&on_w2"
echo "off_w2_us = $&off_w2"
let on_w4 = (f_w4 - 1.0025e-6)*1e6
let off_w4 = (r_w4 - 16.2575e-6)*1e6
echo "on_w4_us = $&on_w4"
echo "off_w4_us = $&off_w4"
let on_w5 = (f_w5 - 1.0025e-6)*1e6
let off_w5 = (r_w5 - 16.2575e-6)*1e6
echo "on_w5_us = $&on_w5"
echo "off_w5_us = $&off_w5"
let on_w6 = (f_w6 - 1.0025e-6)*1e6
let off_w6 = (r_w6 - 16.2575e-6)*1e6
echo "on_w6_us = $&on_w6"
echo "off_w6_us = $&off_w6"
.endc
.end
