.subckt haisram6_halfcell in out vvdd vgnd vnwp vss
* l 0.5 is stronger than 0.15 below 0.6 V and matches better
xn out in vgnd vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* l 0.18 keeps the pull-up from leaking past the pull-down at fs, 70 C
* w 1.5 keeps it stronger than the access pmos on a read at the slow corner
xp out in vvdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends haisram6_halfcell

.subckt haisram6_bitcell bl wl wlb vvdd vgnd vnwp vss
xa q qb vvdd vgnd vnwp vss haisram6_halfcell
xb qb q vvdd vgnd vnwp vss haisram6_halfcell
* bl contact shared with the mirrored neighbour, so half its drain
* l 1 because the bitline sits at vss in hold and a shorter access pins vgnd of an all-zeros column at sf
xtn bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* l 0.18 because at l 0.15 its leakage from q into the bitline doubled the hold droop of an all-ones column
* w 1 gives back the read current lost to the longer channel
xtp bl wlb q vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends haisram6_bitcell
