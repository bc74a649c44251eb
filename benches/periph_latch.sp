periph_latch: input multiplexer, select and latch, with the decoder's load on q and qb
.param tr=5n
vdd vdd 0 {vdd}
vss vss 0 0
xwell vnwp vdd vss haisram6_wellbias

* pin rises at 2 us and falls at 12 us while the latch is closed (10 us to 20 us)
vpin pins 0 pwl(0 0 2u 0 2.005u {vdd} 12u {vdd} 12.005u 0)
rpin pins pin 1k
valt alts 0 {vdd}
ralt alts alt 1k
vlen lens 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 20u 0 20.005u {vdd})
rlen lens len 1k
vlenb lenbs 0 pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0)
rlenb lenbs lenb 1k
* trim_start low from 30 us to 40 us hands the latch to alt
vown owns 0 {vdd}
rown owns own 1k
vts tss 0 pwl(0 {vdd} 30u {vdd} 30.005u 0 40u 0 40.005u {vdd})
rts tss trim_start 1k

xsel own trim_start sel selb vnwp vdd vss haisram6_inselect
xlat pin alt sel selb len lenb q qb vnwp vdd vss haisram6_inlatch

* the other 23 latches on sel and selb, the decoder's eight nand inputs on q and qb
xother0 vss vss sel selb vdd vss q0 qb0 vnwp vdd vss haisram6_inlatch
xother1 vss vss sel selb vdd vss q1 qb1 vnwp vdd vss haisram6_inlatch
xother2 vss vss sel selb vdd vss q2 qb2 vnwp vdd vss haisram6_inlatch
xother3 vss vss sel selb vdd vss q3 qb3 vnwp vdd vss haisram6_inlatch
xother4 vss vss sel selb vdd vss q4 qb4 vnwp vdd vss haisram6_inlatch
xother5 vss vss sel selb vdd vss q5 qb5 vnwp vdd vss haisram6_inlatch
xother6 vss vss sel selb vdd vss q6 qb6 vnwp vdd vss haisram6_inlatch
xother7 vss vss sel selb vdd vss q7 qb7 vnwp vdd vss haisram6_inlatch
xother8 vss vss sel selb vdd vss q8 qb8 vnwp vdd vss haisram6_inlatch
xother9 vss vss sel selb vdd vss q9 qb9 vnwp vdd vss haisram6_inlatch
xother10 vss vss sel selb vdd vss q10 qb10 vnwp vdd vss haisram6_inlatch
xother11 vss vss sel selb vdd vss q11 qb11 vnwp vdd vss haisram6_inlatch
xother12 vss vss sel selb vdd vss q12 qb12 vnwp vdd vss haisram6_inlatch
xother13 vss vss sel selb vdd vss q13 qb13 vnwp vdd vss haisram6_inlatch
xother14 vss vss sel selb vdd vss q14 qb14 vnwp vdd vss haisram6_inlatch
xother15 vss vss sel selb vdd vss q15 qb15 vnwp vdd vss haisram6_inlatch
xother16 vss vss sel selb vdd vss q16 qb16 vnwp vdd vss haisram6_inlatch
xother17 vss vss sel selb vdd vss q17 qb17 vnwp vdd vss haisram6_inlatch
xother18 vss vss sel selb vdd vss q18 qb18 vnwp vdd vss haisram6_inlatch
xother19 vss vss sel selb vdd vss q19 qb19 vnwp vdd vss haisram6_inlatch
xother20 vss vss sel selb vdd vss q20 qb20 vnwp vdd vss haisram6_inlatch
xother21 vss vss sel selb vdd vss q21 qb21 vnwp vdd vss haisram6_inlatch
xother22 vss vss sel selb vdd vss q22 qb22 vnwp vdd vss haisram6_inlatch
xlq0 q vdd vdd vdd vss vss vnwp vdd yq0 sky130_fd_sc_hd__nand4_2
xlqb0 qb vdd vdd vdd vss vss vnwp vdd yqb0 sky130_fd_sc_hd__nand4_2
xlq1 q vdd vdd vdd vss vss vnwp vdd yq1 sky130_fd_sc_hd__nand4_2
xlqb1 qb vdd vdd vdd vss vss vnwp vdd yqb1 sky130_fd_sc_hd__nand4_2
xlq2 q vdd vdd vdd vss vss vnwp vdd yq2 sky130_fd_sc_hd__nand4_2
xlqb2 qb vdd vdd vdd vss vss vnwp vdd yqb2 sky130_fd_sc_hd__nand4_2
xlq3 q vdd vdd vdd vss vss vnwp vdd yq3 sky130_fd_sc_hd__nand4_2
xlqb3 qb vdd vdd vdd vss vss vnwp vdd yqb3 sky130_fd_sc_hd__nand4_2
xlq4 q vdd vdd vdd vss vss vnwp vdd yq4 sky130_fd_sc_hd__nand4_2
xlqb4 qb vdd vdd vdd vss vss vnwp vdd yqb4 sky130_fd_sc_hd__nand4_2
xlq5 q vdd vdd vdd vss vss vnwp vdd yq5 sky130_fd_sc_hd__nand4_2
xlqb5 qb vdd vdd vdd vss vss vnwp vdd yqb5 sky130_fd_sc_hd__nand4_2
xlq6 q vdd vdd vdd vss vss vnwp vdd yq6 sky130_fd_sc_hd__nand4_2
xlqb6 qb vdd vdd vdd vss vss vnwp vdd yqb6 sky130_fd_sc_hd__nand4_2
xlq7 q vdd vdd vdd vss vss vnwp vdd yq7 sky130_fd_sc_hd__nand4_2
xlqb7 qb vdd vdd vdd vss vss vnwp vdd yqb7 sky130_fd_sc_hd__nand4_2
cwq q vss 10f
cwqb qb vss 10f
cwsel sel vss 20f
cwselb selb vss 20f

.tran 10n 50u
.save v(vdd) v(q)
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
meas tran tq1 when v(q)=$&vh rise=1
meas tran tq2 when v(q)=$&vh fall=1
meas tran tq3 when v(q)=$&vh rise=2
meas tran tq4 when v(q)=$&vh fall=2
meas tran qhold find v(q) at=19.9u
let q_rise_us = tq1*1e6 - 2.0025
let q_fall_us = tq2*1e6 - 20.0025
let sel_us = tq3*1e6 - 30.0025
let unsel_us = tq4*1e6 - 40.0025
let hold_mv = qhold*1000
echo "q_rise_us = $&q_rise_us"
echo "q_fall_us = $&q_fall_us"
echo "sel_us = $&sel_us"
echo "unsel_us = $&unsel_us"
echo "hold_mv = $&hold_mv"
.endc
.end
