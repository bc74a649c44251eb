.subckt haisram6_rails vvdd vgnd wrp wrpb hld hldb ftb vnwp vdd vss

* wide header
* l 0.18 like the cell pull-ups, so its diode current in hold tracks their leakage
* w 20 against 16 pull-ups of 1.5 um sets the hold droop of vvdd near 90 mV
xhead vvdd hgate vdd vnwp sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* header gate: vss, vdd in a write, vvdd in hold
xhup hgate wrpb vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdn1 hgate wrpb hmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdn2 hmid hldb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdio hgate hldb vvdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vvdd hold diode
* lvt, because its source sits 0.45 V above the substrate and a regular nmos gave no share at sf
xhhold vdd hld vvdd vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wide footer
* minimum width, because at sf the cells' nmos leakage alone set a droop under 50 mV with more
xfoot vgnd fgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* footer gate: vdd, vss in a write, vgnd in hold
xfdn fgate wrp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l 0.25, because at l 0.15 the off stack leaked nanoamperes into vgnd through the hold switch at 70 C
xfup1 fgate wrp fmid vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfup2 fmid hld vdd vnwp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdio fgate hld vgnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vgnd hold diode
* in the narrow footer's well on vgnd
* w 120 for the pull-up leakage that leads at 25 C and 70 C, since at w 70 the extracted vgnd rose 122 mV at tt
* five fingers of 24, as drawn, because the kit's binned models stop at 100 um a finger
xfhold vss hldb vgnd vgnd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* vgnd hold load
* an off nmos at the cells' l 0.5, so it tracks their pull-downs over the corners
* w 36 because at sf the footer and the access nmos of the cells holding 0 otherwise pin vgnd under 50 mV
* gate and source on vgnd keep it off at any level of vgnd, so outside hold it carries only leakage
xfload vdd vgnd vgnd vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* narrow pair, the only rail path during a write pulse, off in hold
* lvt so it sources the contention current with its source far above the substrate
* w 4 for the write of 0 at fs, where a 1 um header let vvdd droop 336 mV
xnhead vdd hldb vvdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* own n-well on vgnd, so no body effect holds it off
xpfoot vss ftb vgnd vgnd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends haisram6_rails
