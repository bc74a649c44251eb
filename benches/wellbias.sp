wellbias: vnwp level, settling from the supply ramp and supply current with the macro's well load
.param ramp=10u tend=2m
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

xbias vnwp vdd vss haisram6_wellbias

* kit cells on vnwp
* 80 decoder cells (832 pmos) and about 380 search cells with nand registers (890 pmos): 1720 sources on vpwr
* and about 810 drains of outputs that sit high, lumped as 1270 devices with both diffusions at vdd.
* the kit netlists carry no junction areas, so the drawn area of a w 1 source is given here
xkit vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1270

* array and rails on vnwp
* per cell two pull-up sources and the drain of the side holding 1, lumped as 384 devices; the tg
* diffusions of the 128 cells holding 1 and the 16 wide headers have both diffusions near vdd
xcell vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=384
xtg vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
xhead vdd vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16

* n-well to substrate
* about 1300 um2 under the array and 1700 um2 under the kit cells; the models carry no n-well diode,
* so the substrate to deep n-well junction stands in for it
xwell vss vnwp sky130_fd_pr__model__parasitic__diode_ps2dn area=3000 perim=1600

* gmin 1 fS, because the default 1 pS across each junction would carry more than the divider at 0 C
.option gmin=1e-15
.tran 1u {tend} uic
.save v(vdd) v(vnwp) i(vdd)
.control
set num_threads=1
run
meas tran vnwp_end avg v(vnwp) from=1.9m to=2m
meas tran vdd_end avg v(vdd) from=1.9m to=2m
meas tran idd_end avg i(vdd) from=1.9m to=2m
let vnwp_err = abs(v(vnwp) - vnwp_end)
meas tran t_settle when vnwp_err=0.01 cross=last
let bias_mv = (vdd_end - vnwp_end)*1e3
let settle_us = t_settle*1e6
let idd_na = -idd_end*1e9
echo "bias_mv = $&bias_mv"
echo "settle_us = $&settle_us"
echo "idd_na = $&idd_na"
.endc
.end
