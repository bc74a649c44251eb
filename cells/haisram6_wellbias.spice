.subckt haisram6_wellbias vnwp vdd vss
* pull-up diode
* its current at a given bias grows more than a thousand times from slow to fs, so it sets vnwp against the nearly constant sink
* l 0.18 because at l 0.15 it grows faster still and leaves fs under 50 mV of bias
* w 250 makes it, not the wells' junctions, carry most of the sink current at 0 C, so vnwp under one column sits about 10 mV from its level under the macro
* five fingers of 50, because the kit's binned models stop at 100 um a finger
xup vnwp vnwp vdd vnwp sky130_fd_pr__pfet_01v8 w=250 l=0.18 nf=5 ad=72.5 as=72.5 pd=500.58 ps=500.58

* sink
* gate at vdd keeps it near threshold, where its current changes only 2 times from slow to fs
* w 0.42 and l 16 give 3.2 nA at slow and 20 nA at tt, inside the well bias share of the current budget
xsink vnwp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends haisram6_wellbias
