column device currents per um

vpon015 dpon015 0 {vdd/2}
xpon015 dpon015 gpon015 spon015 bpon015 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpon015 gpon015 0 0
vspon015 spon015 0 {vdd}
vbpon015 bpon015 0 {vdd}
vpoff015 dpoff015 0 0
xpoff015 dpoff015 gpoff015 spoff015 bpoff015 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpoff015 gpoff015 0 {vdd}
vspoff015 spoff015 0 {vdd}
vbpoff015 bpoff015 0 {vdd}
vpd80015 dpd80015 0 {vdd-0.08}
xpd80015 dpd80015 gpd80015 spd80015 bpd80015 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpd80015 gpd80015 0 {vdd-0.08}
vspd80015 spd80015 0 {vdd}
vbpd80015 bpd80015 0 {vdd}
vpon018 dpon018 0 {vdd/2}
xpon018 dpon018 gpon018 spon018 bpon018 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpon018 gpon018 0 0
vspon018 spon018 0 {vdd}
vbpon018 bpon018 0 {vdd}
vpoff018 dpoff018 0 0
xpoff018 dpoff018 gpoff018 spoff018 bpoff018 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpoff018 gpoff018 0 {vdd}
vspoff018 spoff018 0 {vdd}
vbpoff018 bpoff018 0 {vdd}
vpd80018 dpd80018 0 {vdd-0.08}
xpd80018 dpd80018 gpd80018 spd80018 bpd80018 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpd80018 gpd80018 0 {vdd-0.08}
vspd80018 spd80018 0 {vdd}
vbpd80018 bpd80018 0 {vdd}
vpon02 dpon02 0 {vdd/2}
xpon02 dpon02 gpon02 spon02 bpon02 sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpon02 gpon02 0 0
vspon02 spon02 0 {vdd}
vbpon02 bpon02 0 {vdd}
vpoff02 dpoff02 0 0
xpoff02 dpoff02 gpoff02 spoff02 bpoff02 sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpoff02 gpoff02 0 {vdd}
vspoff02 spoff02 0 {vdd}
vbpoff02 bpoff02 0 {vdd}
vpd8002 dpd8002 0 {vdd-0.08}
xpd8002 dpd8002 gpd8002 spd8002 bpd8002 sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpd8002 gpd8002 0 {vdd-0.08}
vspd8002 spd8002 0 {vdd}
vbpd8002 bpd8002 0 {vdd}
vpon025 dpon025 0 {vdd/2}
xpon025 dpon025 gpon025 spon025 bpon025 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpon025 gpon025 0 0
vspon025 spon025 0 {vdd}
vbpon025 bpon025 0 {vdd}
vpoff025 dpoff025 0 0
xpoff025 dpoff025 gpoff025 spoff025 bpoff025 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpoff025 gpoff025 0 {vdd}
vspoff025 spoff025 0 {vdd}
vbpoff025 bpoff025 0 {vdd}
vpd80025 dpd80025 0 {vdd-0.08}
xpd80025 dpd80025 gpd80025 spd80025 bpd80025 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpd80025 gpd80025 0 {vdd-0.08}
vspd80025 spd80025 0 {vdd}
vbpd80025 bpd80025 0 {vdd}
vpon035 dpon035 0 {vdd/2}
xpon035 dpon035 gpon035 spon035 bpon035 sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpon035 gpon035 0 0
vspon035 spon035 0 {vdd}
vbpon035 bpon035 0 {vdd}
vpoff035 dpoff035 0 0
xpoff035 dpoff035 gpoff035 spoff035 bpoff035 sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpoff035 gpoff035 0 {vdd}
vspoff035 spoff035 0 {vdd}
vbpoff035 bpoff035 0 {vdd}
vpd80035 dpd80035 0 {vdd-0.08}
xpd80035 dpd80035 gpd80035 spd80035 bpd80035 sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgpd80035 gpd80035 0 {vdd-0.08}
vspd80035 spd80035 0 {vdd}
vbpd80035 bpd80035 0 {vdd}
vnon015 dnon015 0 {vdd/2}
xnon015 dnon015 gnon015 snon015 bnon015 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnon015 gnon015 0 {vdd}
vsnon015 snon015 0 0
vbnon015 bnon015 0 0
vnoff015 dnoff015 0 {vdd}
xnoff015 dnoff015 gnoff015 snoff015 bnoff015 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnoff015 gnoff015 0 0
vsnoff015 snoff015 0 0
vbnoff015 bnoff015 0 0
vnd80015 dnd80015 0 0.08
xnd80015 dnd80015 gnd80015 snd80015 bnd80015 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnd80015 gnd80015 0 0.08
vsnd80015 snd80015 0 0
vbnd80015 bnd80015 0 0
vnon025 dnon025 0 {vdd/2}
xnon025 dnon025 gnon025 snon025 bnon025 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnon025 gnon025 0 {vdd}
vsnon025 snon025 0 0
vbnon025 bnon025 0 0
vnoff025 dnoff025 0 {vdd}
xnoff025 dnoff025 gnoff025 snoff025 bnoff025 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnoff025 gnoff025 0 0
vsnoff025 snoff025 0 0
vbnoff025 bnoff025 0 0
vnd80025 dnd80025 0 0.08
xnd80025 dnd80025 gnd80025 snd80025 bnd80025 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnd80025 gnd80025 0 0.08
vsnd80025 snd80025 0 0
vbnd80025 bnd80025 0 0
vnon05 dnon05 0 {vdd/2}
xnon05 dnon05 gnon05 snon05 bnon05 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnon05 gnon05 0 {vdd}
vsnon05 snon05 0 0
vbnon05 bnon05 0 0
vnoff05 dnoff05 0 {vdd}
xnoff05 dnoff05 gnoff05 snoff05 bnoff05 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnoff05 gnoff05 0 0
vsnoff05 snoff05 0 0
vbnoff05 bnoff05 0 0
vnd8005 dnd8005 0 0.08
xnd8005 dnd8005 gnd8005 snd8005 bnd8005 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgnd8005 gnd8005 0 0.08
vsnd8005 snd8005 0 0
vbnd8005 bnd8005 0 0
.control
set num_threads=1
op
echo pon015 = $&i(vpon015)
echo poff015 = $&i(vpoff015)
echo pd80015 = $&i(vpd80015)
echo pon018 = $&i(vpon018)
echo poff018 = $&i(vpoff018)
echo pd80018 = $&i(vpd80018)
echo pon02 = $&i(vpon02)
echo poff02 = $&i(vpoff02)
echo pd8002 = $&i(vpd8002)
echo pon025 = $&i(vpon025)
echo poff025 = $&i(vpoff025)
echo pd80025 = $&i(vpd80025)
echo pon035 = $&i(vpon035)
echo poff035 = $&i(vpoff035)
echo pd80035 = $&i(vpd80035)
echo non015 = $&i(vnon015)
echo noff015 = $&i(vnoff015)
echo nd80015 = $&i(vnd80015)
echo non025 = $&i(vnon025)
echo noff025 = $&i(vnoff025)
echo nd80025 = $&i(vnd80025)
echo non05 = $&i(vnon05)
echo noff05 = $&i(vnoff05)
echo nd8005 = $&i(vnd8005)
.endc
.end
