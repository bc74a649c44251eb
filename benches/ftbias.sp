ftbias: footer bias level per code at the pulse end and its settling time
.param tr=5n pulse=4u slot=10u
vdd vdd 0 {vdd}
vss vss 0 0

* well bias
xwell vnwp vdd vss haisram6_wellbias

* code k in slot k, a write pulse from 2 us to 6 us of each slot
vc0 c0s 0 pwl(0.000u 0 10.000u 0 10.005u {vdd} 20.000u {vdd} 20.005u 0 30.000u 0 30.005u {vdd} 40.000u {vdd} 40.005u 0 50.000u 0 50.005u {vdd} 60.000u {vdd} 60.005u 0 70.000u 0 70.005u {vdd})
rc0 c0s c0 1k
vcb0 cb0s 0 pwl(0.000u {vdd} 10.000u {vdd} 10.005u 0 20.000u 0 20.005u {vdd} 30.000u {vdd} 30.005u 0 40.000u 0 40.005u {vdd} 50.000u {vdd} 50.005u 0 60.000u 0 60.005u {vdd} 70.000u {vdd} 70.005u 0)
rcb0 cb0s cb0 1k
vc1 c1s 0 pwl(0.000u 0 20.000u 0 20.005u {vdd} 40.000u {vdd} 40.005u 0 60.000u 0 60.005u {vdd})
rc1 c1s c1 1k
vcb1 cb1s 0 pwl(0.000u {vdd} 20.000u {vdd} 20.005u 0 40.000u 0 40.005u {vdd} 60.000u {vdd} 60.005u 0)
rcb1 cb1s cb1 1k
vc2 c2s 0 pwl(0.000u 0 40.000u 0 40.005u {vdd})
rc2 c2s c2 1k
vcb2 cb2s 0 pwl(0.000u {vdd} 40.000u {vdd} 40.005u 0)
rcb2 cb2s cb2 1k
vwrp wrps 0 pulse(0 {vdd} 2u {tr} {tr} {pulse} {slot} 8)
rwrp wrps wrp 1k
vwrpb wrpbs 0 pulse({vdd} 0 2u {tr} {tr} {pulse} {slot} 8)
rwrpb wrpbs wrpb 1k

* hold from 82 us, after the last write pulse
vhld hlds 0 pwl(0 0 82u 0 82.005u {vdd})
rhld hlds hld 1k
vhldb hldbs 0 pwl(0 {vdd} 82u {vdd} 82.005u 0)
rhldb hldbs hldb 1k

xbias c0 c1 c2 cb0 cb1 cb2 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_ftbias

* 16 narrow footer gates, each in its well on vgnd, and the wire across the columns
xfoot0 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot1 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot2 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot3 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot4 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot5 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot6 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot7 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot8 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot9 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot10 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot11 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot12 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot13 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot14 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot15 vss ftb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwftb ftb vss 20f

.tran 10n 100u
.save v(vdd) v(ftb) i(vdd)
.control
set num_threads=1
op
let ftb_op_mv = v(ftb)*1000
echo "ftb_op_mv = $&ftb_op_mv"
run
meas tran lv0 find v(ftb) at=5.990u
let level0_mv = lv0*1000
echo "level0_mv = $&level0_mv"
meas tran lv1 find v(ftb) at=15.990u
let level1_mv = lv1*1000
echo "level1_mv = $&level1_mv"
let th1 = 0.98*lv1
meas tran ts1 when v(ftb)=$&th1 rise=1 td=12.000u
let settle1_us = ts1*1e6 - 12.000
echo "settle1_us = $&settle1_us"
meas tran lv2 find v(ftb) at=25.990u
let level2_mv = lv2*1000
echo "level2_mv = $&level2_mv"
let th2 = 0.98*lv2
meas tran ts2 when v(ftb)=$&th2 rise=1 td=22.000u
let settle2_us = ts2*1e6 - 22.000
echo "settle2_us = $&settle2_us"
meas tran lv3 find v(ftb) at=35.990u
let level3_mv = lv3*1000
echo "level3_mv = $&level3_mv"
let th3 = 0.98*lv3
meas tran ts3 when v(ftb)=$&th3 rise=1 td=32.000u
let settle3_us = ts3*1e6 - 32.000
echo "settle3_us = $&settle3_us"
meas tran lv4 find v(ftb) at=45.990u
let level4_mv = lv4*1000
echo "level4_mv = $&level4_mv"
let th4 = 0.98*lv4
meas tran ts4 when v(ftb)=$&th4 rise=1 td=42.000u
let settle4_us = ts4*1e6 - 42.000
echo "settle4_us = $&settle4_us"
meas tran lv5 find v(ftb) at=55.990u
let level5_mv = lv5*1000
echo "level5_mv = $&level5_mv"
let th5 = 0.98*lv5
meas tran ts5 when v(ftb)=$&th5 rise=1 td=52.000u
let settle5_us = ts5*1e6 - 52.000
echo "settle5_us = $&settle5_us"
meas tran lv6 find v(ftb) at=65.990u
let level6_mv = lv6*1000
echo "level6_mv = $&level6_mv"
let th6 = 0.98*lv6
meas tran ts6 when v(ftb)=$&th6 rise=1 td=62.000u
let settle6_us = ts6*1e6 - 62.000
echo "settle6_us = $&settle6_us"
meas tran lv7 find v(ftb) at=75.990u
let level7_mv = lv7*1000
echo "level7_mv = $&level7_mv"
let th7 = 0.98*lv7
meas tran ts7 when v(ftb)=$&th7 rise=1 td=72.000u
let settle7_us = ts7*1e6 - 72.000
echo "settle7_us = $&settle7_us"
let settle_us = max(max(max(settle1_us, settle2_us), max(settle3_us, settle4_us)), max(settle5_us, max(settle6_us, settle7_us)))
echo "settle_us = $&settle_us"
meas tran vmax max v(ftb) to=80u
let ftb_max_mv = vmax*1000
echo "ftb_max_mv = $&ftb_max_mv"
meas tran istr find i(vdd) at=55.9u
let string_na = -istr*1e9
echo "string_code5_na = $&string_na"
meas tran vhold find v(ftb) at=99u
let ftb_hold_mv = vhold*1000
echo "ftb_hold_mv = $&ftb_hold_mv"
meas tran ihold find i(vdd) at=99u
let hold_na = -ihold*1e9
echo "hold_na = $&hold_na"

.endc
.end
