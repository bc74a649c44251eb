* provisional first cut; sizes are refined with the column
.subckt haisram6_halfcell in out vvdd vgnd vdd vss
xn out in vgnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends haisram6_halfcell

.subckt haisram6_bitcell bl wl wlb vvdd vgnd vdd vss
xa q qb vvdd vgnd vdd vss haisram6_halfcell
xb qb q vvdd vgnd vdd vss haisram6_halfcell
xtn bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp bl wlb q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends haisram6_bitcell
