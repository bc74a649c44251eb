.subckt haisram6_inlatch pin alt sel selb len lenb q qb vnwp vdd vss
* input mux
* 1 um: a minimum nfet passes a low about ten times slower at ss, 0 C
xnpin pin selb m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppin pin sel m vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnalt alt sel m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpalt alt selb m vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch input gate
* 1 um, as in the mux
xnin m len x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin m lenb x vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* storage and outputs
* 1.5 um nfet and 2 um pfet: q and qb each drive eight nand4_2 inputs of the decoder, about 60 ff
* wider pfets would add 1.8 na/um of leakage per latch at fast, 70 c
xnqb qb x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpqb qb x vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpq q qb vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback gate, on while len is low
* minimum tg: it only holds x against leakage
xnfb q lenb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfb q len x vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends haisram6_inlatch

.subckt haisram6_inselect own trim_start sel selb vnwp vdd vss
* trim_start inverter
* 1 um and 2 um into the 6 um nand gates
xnts tsb trim_start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpts tsb trim_start vdd vnwp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* selb = nand(own, tsb)
* 3 um: selb carries the 24 latches' 1 um tg gates, about 100 ff, through a two-nfet stack
xna1 selb own na vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna2 na tsb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa1 selb own vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa2 selb tsb vdd vnwp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sel driver
* 3 um and 6 um for the same load on sel
xnsel sel selb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsel sel selb vdd vnwp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends haisram6_inselect
