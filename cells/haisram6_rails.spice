.subckt haisram6_rails vvdd vgnd wrp wrpb hld hldb ftb vdd vss

* wide header, a diode in hold
* w against the column's pmos leakage sets the hold droop of vvdd
xhead vvdd hgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* header gate: vss, vdd in a write, vvdd in hold
* nmos stack at l 0.5, the stronger nmos at the slow corner
xhup hgate wrpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdn1 hgate wrpb hmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdn2 hmid hldb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdio hgate hldb vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wide footer, a diode in hold
* w against the column's leakage sets the hold rise of vgnd
* its gate is about 100 fF, which sets the switch sizes below
xfoot vgnd fgate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* footer gate: vdd, vss in a write, vgnd in hold
* l 0.5 is the stronger nmos at the slow corner, w 4 turns the footer off within 0.5 us there
xfdn fgate wrp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stacked so it never fights the hold switch
xfup1 fgate wrp fmid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfup2 fmid hld vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfdio fgate hld vgnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* narrow pair, the only rail path during a write pulse
* l 0.5 like the tg nmos, so the droop on writes of 0 tracks it
xnhead vdd vdd vvdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l 0.15 like the tg pmos, so the droop on writes of 1 tracks it
xpfoot vss ftb vgnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends haisram6_rails
