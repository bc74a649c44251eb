hold droop of the drawn column, rows 0 to 7 holding 1 and rows 8 to 15 holding 0

.include ../cells/haisram6_column.spice

* the well bias is a fixture here, judged as a schematic in the macro's configuration
.include $ROOT/cells/haisram6_wellbias.spice

vsupply vdd 0 {vdd}

* well bias
xwell vnwp vdd 0 haisram6_wellbias

* hold, bitline at 0 V
vhigh high 0 {vdd}
rhld high hld 1k
rhldb 0 hldb 1k
rwrp 0 wrp 1k
rwrpb high wrpb 1k
rftb high ftb 1k
rbl 0 bl 1k
rwl0 0 wl0 1k
rwlb0 high wlb0 1k
rwl1 0 wl1 1k
rwlb1 high wlb1 1k
rwl2 0 wl2 1k
rwlb2 high wlb2 1k
rwl3 0 wl3 1k
rwlb3 high wlb3 1k
rwl4 0 wl4 1k
rwlb4 high wlb4 1k
rwl5 0 wl5 1k
rwlb5 high wlb5 1k
rwl6 0 wl6 1k
rwlb6 high wlb6 1k
rwl7 0 wl7 1k
rwlb7 high wlb7 1k
rwl8 0 wl8 1k
rwlb8 high wlb8 1k
rwl9 0 wl9 1k
rwlb9 high wlb9 1k
rwl10 0 wl10 1k
rwlb10 high wlb10 1k
rwl11 0 wl11 1k
rwlb11 high wlb11 1k
rwl12 0 wl12 1k
rwlb12 high wlb12 1k
rwl13 0 wl13 1k
rwlb13 high wlb13 1k
rwl14 0 wl14 1k
rwlb14 high wlb14 1k
rwl15 0 wl15 1k
rwlb15 high wlb15 1k
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_column

* stored data and rails near their hold levels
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
.nodeset v(xcol.vvdd)={vdd-0.08} v(xcol.vgnd)=0.08
.nodeset v(xcol.xrails.hgate)={vdd-0.08} v(xcol.xrails.fgate)=0.08

.control
set num_threads=1

* gmin 1e-15 S, below the column's leakage at 0 C
option gmin=1e-15
option itl1=1000
op
let supply = v(vdd)
let well_bias_mv = 1000 * (supply - v(vnwp))
let vvdd_droop = 1000 * (supply - v(xcol.vvdd))
let vgnd_droop = 1000 * v(xcol.vgnd)
let column_hold_na = -1e9 * i(vsupply)

* a cell counts as lost unless its nodes sit more than half its supply apart
let margin = (v(xcol.vvdd) - v(xcol.vgnd)) / 2
let flipped = 0
let flipped = flipped + (v(xcol.xcell0.q) - v(xcol.xcell0.qb) lt margin)
let flipped = flipped + (v(xcol.xcell1.q) - v(xcol.xcell1.qb) lt margin)
let flipped = flipped + (v(xcol.xcell2.q) - v(xcol.xcell2.qb) lt margin)
let flipped = flipped + (v(xcol.xcell3.q) - v(xcol.xcell3.qb) lt margin)
let flipped = flipped + (v(xcol.xcell4.q) - v(xcol.xcell4.qb) lt margin)
let flipped = flipped + (v(xcol.xcell5.q) - v(xcol.xcell5.qb) lt margin)
let flipped = flipped + (v(xcol.xcell6.q) - v(xcol.xcell6.qb) lt margin)
let flipped = flipped + (v(xcol.xcell7.q) - v(xcol.xcell7.qb) lt margin)
let flipped = flipped + (v(xcol.xcell8.qb) - v(xcol.xcell8.q) lt margin)
let flipped = flipped + (v(xcol.xcell9.qb) - v(xcol.xcell9.q) lt margin)
let flipped = flipped + (v(xcol.xcell10.qb) - v(xcol.xcell10.q) lt margin)
let flipped = flipped + (v(xcol.xcell11.qb) - v(xcol.xcell11.q) lt margin)
let flipped = flipped + (v(xcol.xcell12.qb) - v(xcol.xcell12.q) lt margin)
let flipped = flipped + (v(xcol.xcell13.qb) - v(xcol.xcell13.q) lt margin)
let flipped = flipped + (v(xcol.xcell14.qb) - v(xcol.xcell14.q) lt margin)
let flipped = flipped + (v(xcol.xcell15.qb) - v(xcol.xcell15.q) lt margin)
set well_bias_mv = $&well_bias_mv
set vvdd_droop = $&vvdd_droop
set vgnd_droop = $&vgnd_droop
set column_hold_na = $&column_hold_na
set hold_state_errors = $&flipped

* the same solution at a tenth of the gmin, so the droop is the circuit's
option gmin=1e-16
op
let shift_vvdd = abs(1000 * (v(vdd) - v(xcol.vvdd)) - $vvdd_droop)
let shift_vgnd = abs(1000 * v(xcol.vgnd) - $vgnd_droop)
let gmin_shift_mv = max(shift_vvdd, shift_vgnd)

echo gmin_s = 1e-15
echo well_bias_mv = $well_bias_mv
echo gmin_shift_mv = $&gmin_shift_mv
echo hold_state_errors = $hold_state_errors
echo column_hold_na = $column_hold_na
echo vvdd_droop_mv = $vvdd_droop
echo vgnd_droop_mv = $vgnd_droop
echo droop_mv = $vvdd_droop
echo droop_mv = $vgnd_droop
.endc
.end
