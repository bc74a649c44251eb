trim_register: one nand-built register of the trim search capturing 1, 0, 1, 0
.include ../cells/haisram6_wellbias.spice
vsupply vdd 0 {vdd}
vground vss 0 0

xwell vnwp vdd vss haisram6_wellbias

* clock, first rising edge at 15.26 us
vclk clk_source 0 pulse(0 {vdd} 15.2563u 5n 5n 15.2538u 30.5176u)
rclk clk_source clk 1k

* data changes at the falling edges, so the edges capture 1, 0, 1, 0
vdata d_source 0 pwl(0 {vdd} 30.5176u {vdd} 30.5226u 0 61.0352u 0 61.0402u {vdd} 91.5527u {vdd} 91.5577u 0)
rdata d_source d 1k
vclear clear_source 0 {vdd}
rclear clear_source clear_n 1k

* register of six kit nand gates with nand2_2 outputs, and the synchronous clear on its input gate
xg1 n4 n2 vss vss vnwp vdd n1 sky130_fd_sc_hd__nand2_1
xg2 clk n1 vss vss vnwp vdd n2 sky130_fd_sc_hd__nand2_1
xg3 clk n2 n4 vss vss vnwp vdd n3 sky130_fd_sc_hd__nand3_1
xg4 n3 d clear_n vdd vss vss vnwp vdd n4 sky130_fd_sc_hd__nand4_1
xgq n2 qn vss vss vnwp vdd q sky130_fd_sc_hd__nand2_2
xgqn n3 q vss vss vnwp vdd qn sky130_fd_sc_hd__nand2_2

* three nand inputs on each output, the usual fanout in the search
xlq0 q vdd vss vss vnwp vdd lq0 sky130_fd_sc_hd__nand2_1
xlq1 q vdd vdd vss vss vnwp vdd lq1 sky130_fd_sc_hd__nand3_1
xlq2 q vdd vdd vdd vss vss vnwp vdd lq2 sky130_fd_sc_hd__nand4_1
xlqn0 qn vdd vss vss vnwp vdd lqn0 sky130_fd_sc_hd__nand2_1
xlqn1 qn vdd vdd vss vss vnwp vdd lqn1 sky130_fd_sc_hd__nand3_1
xlqn2 qn vdd vdd vdd vss vss vnwp vdd lqn2 sky130_fd_sc_hd__nand4_1

.save v(clk) v(q) v(qn) v(vnwp)

.control
set num_threads=1
tran 50n 152.6u 0 200n

let half = vecmax(v(clk)) / 2
let low = vecmax(v(clk)) / 10
let high = 0.9 * vecmax(v(clk))

* third edge captures 1, fourth edge captures 0
meas tran q_rise trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=76u
meas tran q_fall trig v(clk) val=$&half rise=4 targ v(q) val=$&half fall=1 td=106u
meas tran q_rise_settled trig v(clk) val=$&half rise=3 targ v(q) val=$&high rise=1 td=76u
meas tran q_fall_settled trig v(clk) val=$&half rise=4 targ v(q) val=$&low fall=1 td=106u
meas tran qn_fall trig v(clk) val=$&half rise=3 targ v(qn) val=$&half fall=1 td=76u
meas tran qn_rise trig v(clk) val=$&half rise=4 targ v(qn) val=$&half rise=1 td=106u
meas tran q_after_one find v(q) at=105u
meas tran q_after_zero find v(q) at=135u

let q_rise_us = q_rise * 1e6
let q_fall_us = q_fall * 1e6
let q_rise_settled_us = q_rise_settled * 1e6
let q_fall_settled_us = q_fall_settled * 1e6
let qn_rise_us = qn_rise * 1e6
let qn_fall_us = qn_fall * 1e6
let captured_one = q_after_one gt high
let captured_zero = q_after_zero lt low
echo "q_rise_us = $&q_rise_us"
echo "q_fall_us = $&q_fall_us"
echo "q_rise_settled_us = $&q_rise_settled_us"
echo "q_fall_settled_us = $&q_fall_settled_us"
echo "qn_rise_us = $&qn_rise_us"
echo "qn_fall_us = $&qn_fall_us"
echo "captured_one = $&captured_one"
echo "captured_zero = $&captured_zero"
let well_bias = vecmax(v(clk)) - v(vnwp)[length(time) - 1]
echo "well_bias_v = $&well_bias"
.endc
.end
