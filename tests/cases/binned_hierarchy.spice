* a buffer of two inverters, each with an nfet of m 2, a pfet of two fingers and a resistor
.subckt binned_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xr out vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends binned_inverter

.subckt binned_buffer in out vdd vss
xfirst in mid vdd vss binned_inverter
xsecond mid out vdd
+ vss binned_inverter
cwire mid vss 1f
.ends binned_buffer
