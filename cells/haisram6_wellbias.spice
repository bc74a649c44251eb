.subckt haisram6_wellbias vnwp vdd vss
* divider
* at 0 C the well junctions, not this diode, carry most of the pull-up current, so its size hardly sets vnwp
xup vnwp vnwp vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* std vt so that the hot corners draw tens of nA, where an lvt device of the same bias draws uA
* w 6 sets the cold bias against the wells' junctions, l 1 for matching
xdown vnwp vnwp vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hot pull-up
* gate at vdd: its leakage grows about 10^4 from 0 C to 70 C and lifts vnwp toward vdd at fs and fast,
* while at 0 C it carries under a picoampere and leaves the cold bias alone
xleak vnwp vdd vdd vnwp sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
.ends haisram6_wellbias
