.subckt haisram6_colio bl dq dqb pdis wde wdeb rde rdeb kon konb dout vnwp vdd vss

* pre-discharge
* w 1 clears bl within 2 us at the slow corner
xpdis bl pdis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write driver, bl follows dq while wde
* pmos w 4 outdrives the tg nmos and pull-down of a cell holding 0 at the slow corner
* nmos w 4 at l 0.5, the stronger nmos at the slow corner, since 1 um at l 0.15 took 6 us there to pull bl under a cell holding 1
xwp1 wpmid dqb vdd vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwp2 bl wdeb wpmid vnwp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn2 bl wde wnmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn1 wnmid dqb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense inverter
* l 0.5 on both puts the dc threshold near 0.19 V at the slow corner
* there the output moves within a microsecond only once bl passes about 0.4 V
xsp sense bl vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn sense bl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sense reset outside reads
* the l 0.5 pmos alone would take tens of us to bring sense back up at sf
* l 0.18 so the stack, off during a read, does not leak past the nmos at fs
xrp1 rmid rde vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 sense bl rmid vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tri-state driver onto dout while rde
* w 1.5 pmos stack charges dout in about 0.7 us at the slow corner
xdp1 dpmid sense vdd vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdp2 dout rdeb dpmid vnwp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn2 dout rde dnmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 dnmid sense vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dout keeper
* its feedback is on while kon, which the timing block raises before rde falls and lowers before rde rises,
* so the keeper already holds dout when the driver lets go
xkp keep dout vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l 0.5, since at l 0.15 keep fell only to 0.5 V within 0.7 us of dout at VDD in a mismatch sample at fs,
* and the keeper then pulled the read 1 back to 0 when rde fell
xkn keep dout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfp1 fpmid keep vdd vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp2 dout konb fpmid vnwp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l 0.5, since at l 0.15 the stack lost a held 0 to the off driver's leakage at fs, 70 C
xfn2 dout kon fnmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1 fnmid keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends haisram6_colio
