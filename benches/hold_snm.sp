hold snm of the bit cell on the rails of a column in hold

.include ../cells/haisram6_column.spice

vsupply vdd 0 {vdd}

* well bias
xwell vnwp vdd 0 haisram6_wellbias

* column idle in hold, bitline at 0 V
vhigh high 0 {vdd}
vlow low 0 0
rhld high hld 1k
rhldb low hldb 1k
rwrp low wrp 1k
rwrpb high wrpb 1k
rftb high ftb 1k
rbl low bl 1k
rwl0 low wl0 1k
rwlb0 high wlb0 1k
rwl1 low wl1 1k
rwlb1 high wlb1 1k
rwl2 low wl2 1k
rwlb2 high wlb2 1k
rwl3 low wl3 1k
rwlb3 high wlb3 1k
rwl4 low wl4 1k
rwlb4 high wlb4 1k
rwl5 low wl5 1k
rwlb5 high wlb5 1k
rwl6 low wl6 1k
rwlb6 high wlb6 1k
rwl7 low wl7 1k
rwlb7 high wlb7 1k
rwl8 low wl8 1k
rwlb8 high wlb8 1k
rwl9 low wl9 1k
rwlb9 high wlb9 1k
rwl10 low wl10 1k
rwlb10 high wlb10 1k
rwl11 low wl11 1k
rwlb11 high wlb11 1k
rwl12 low wl12 1k
rwlb12 high wlb12 1k
rwl13 low wl13 1k
rwlb13 high wlb13 1k
rwl14 low wl14 1k
rwlb14 high wlb14 1k
rwl15 low wl15 1k
rwlb15 high wlb15 1k
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_column

* rows 0 to 7 hold 1, rows 8 to 15 hold 0, started near the hold levels so newton keeps every state
.nodeset v(xcol.xcell0.q)={vdd-0.08} v(xcol.xcell0.qb)=0.08
.nodeset v(xcol.xcell1.q)={vdd-0.08} v(xcol.xcell1.qb)=0.08
.nodeset v(xcol.xcell2.q)={vdd-0.08} v(xcol.xcell2.qb)=0.08
.nodeset v(xcol.xcell3.q)={vdd-0.08} v(xcol.xcell3.qb)=0.08
.nodeset v(xcol.xcell4.q)={vdd-0.08} v(xcol.xcell4.qb)=0.08
.nodeset v(xcol.xcell5.q)={vdd-0.08} v(xcol.xcell5.qb)=0.08
.nodeset v(xcol.xcell6.q)={vdd-0.08} v(xcol.xcell6.qb)=0.08
.nodeset v(xcol.xcell7.q)={vdd-0.08} v(xcol.xcell7.qb)=0.08
.nodeset v(xcol.xcell8.q)=0.08 v(xcol.xcell8.qb)={vdd-0.08}
.nodeset v(xcol.xcell9.q)=0.08 v(xcol.xcell9.qb)={vdd-0.08}
.nodeset v(xcol.xcell10.q)=0.08 v(xcol.xcell10.qb)={vdd-0.08}
.nodeset v(xcol.xcell11.q)=0.08 v(xcol.xcell11.qb)={vdd-0.08}
.nodeset v(xcol.xcell12.q)=0.08 v(xcol.xcell12.qb)={vdd-0.08}
.nodeset v(xcol.xcell13.q)=0.08 v(xcol.xcell13.qb)={vdd-0.08}
.nodeset v(xcol.xcell14.q)=0.08 v(xcol.xcell14.qb)={vdd-0.08}
.nodeset v(xcol.xcell15.q)=0.08 v(xcol.xcell15.qb)={vdd-0.08}
.nodeset v(xcol.vvdd)={vdd-0.08} v(xcol.vgnd)=0.08 v(xcol.xrails.hgate)={vdd-0.08} v(xcol.xrails.fgate)=0.08 v(bl)=0

* the two halves of one cell, each swept alone on the column's rails
vrailp railp 0 {vdd}
vrailn railn 0 0
vsweep sweep 0 0
rsweep sweep in 1k
xhalfa in outa railp railn vnwp 0 haisram6_halfcell
xhalfb in outb railp railn vnwp 0 haisram6_halfcell

.control
set num_threads=1

* gmin 1e-18 S is about a thousandth of the cold column leakage
option gmin=1e-18

* newton gets more iterations from the nodesets, since gmin stepping forgets the stored states
option itl1=1000

* rails at the dc solution in hold
op
let supply = v(vdd)
let well_bias_mv = 1000 * (supply - v(vnwp))
let railp = v(xcol.vvdd)
let railn = v(xcol.vgnd)
let vvdd_droop_mv = 1000 * (supply - railp)
let vgnd_droop_mv = 1000 * railn

* a cell counts as lost unless its nodes sit more than half its supply apart
let margin = (railp - railn) / 2
let lost = 0
let lost = lost + ((v(xcol.xcell0.q) - v(xcol.xcell0.qb)) lt margin)
let lost = lost + ((v(xcol.xcell1.q) - v(xcol.xcell1.qb)) lt margin)
let lost = lost + ((v(xcol.xcell2.q) - v(xcol.xcell2.qb)) lt margin)
let lost = lost + ((v(xcol.xcell3.q) - v(xcol.xcell3.qb)) lt margin)
let lost = lost + ((v(xcol.xcell4.q) - v(xcol.xcell4.qb)) lt margin)
let lost = lost + ((v(xcol.xcell5.q) - v(xcol.xcell5.qb)) lt margin)
let lost = lost + ((v(xcol.xcell6.q) - v(xcol.xcell6.qb)) lt margin)
let lost = lost + ((v(xcol.xcell7.q) - v(xcol.xcell7.qb)) lt margin)
let lost = lost + ((v(xcol.xcell8.qb) - v(xcol.xcell8.q)) lt margin)
let lost = lost + ((v(xcol.xcell9.qb) - v(xcol.xcell9.q)) lt margin)
let lost = lost + ((v(xcol.xcell10.qb) - v(xcol.xcell10.q)) lt margin)
let lost = lost + ((v(xcol.xcell11.qb) - v(xcol.xcell11.q)) lt margin)
let lost = lost + ((v(xcol.xcell12.qb) - v(xcol.xcell12.q)) lt margin)
let lost = lost + ((v(xcol.xcell13.qb) - v(xcol.xcell13.q)) lt margin)
let lost = lost + ((v(xcol.xcell14.qb) - v(xcol.xcell14.q)) lt margin)
let lost = lost + ((v(xcol.xcell15.qb) - v(xcol.xcell15.q)) lt margin)
echo gmin_s = 1e-18
echo well_bias_mv = $&well_bias_mv
echo hold_state_errors = $&lost
echo vvdd_droop_mv = $&vvdd_droop_mv
echo vgnd_droop_mv = $&vgnd_droop_mv
set railp_level = $&railp
set railn_level = $&railn

* butterfly between the rails, since inputs beyond them add false lobes
alter vrailp dc = $railp_level
alter vrailn dc = $railn_level
dc vsweep $railn_level $railp_level 0.5m
wrdata butterfly.txt v(outa) v(outb)
.endc
.end
