* the same pfet in five fingers of 50 um
.subckt binned_split vnwp vdd
xup vnwp vnwp vdd vnwp sky130_fd_pr__pfet_01v8 w=250 l=0.18 nf=5 ad=72.5 as=72.5 pd=500.58 ps=500.58
.ends binned_split
