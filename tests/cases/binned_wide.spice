* a diode-connected pfet of 250 um in one finger, wider than any bin of the binned models
.subckt binned_wide vnwp vdd
xup vnwp vnwp vdd vnwp sky130_fd_pr__pfet_01v8 w=250 l=0.18 ad=72.5 as=72.5 pd=500.58 ps=500.58
.ends binned_wide
