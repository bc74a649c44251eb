hold droop of a column of ones and a column of zeros

.include ../cells/haisram6_column.spice

vsupply vdd 0 {vdd}

* well bias
xwell vnwp vdd 0 haisram6_wellbias

* hold
vhold hold_drive 0 {vdd}
rhld hold_drive hld 1k
rhldb 0 hldb 1k
rftb hold_drive ftb 1k

* idle, bitlines at 0 V
vhigh high 0 {vdd}
rwrp 0 wrp 1k
rwrpb high wrpb 1k
rblones 0 blones 1k
rblzeros 0 blzeros 1k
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
xones blones wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_column
xzeros blzeros wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_column

.nodeset v(xones.xcell0.q)={vdd-0.08} v(xones.xcell0.qb)=0.08 v(xzeros.xcell0.q)=0.08 v(xzeros.xcell0.qb)={vdd-0.08}
.nodeset v(xones.xcell1.q)={vdd-0.08} v(xones.xcell1.qb)=0.08 v(xzeros.xcell1.q)=0.08 v(xzeros.xcell1.qb)={vdd-0.08}
.nodeset v(xones.xcell2.q)={vdd-0.08} v(xones.xcell2.qb)=0.08 v(xzeros.xcell2.q)=0.08 v(xzeros.xcell2.qb)={vdd-0.08}
.nodeset v(xones.xcell3.q)={vdd-0.08} v(xones.xcell3.qb)=0.08 v(xzeros.xcell3.q)=0.08 v(xzeros.xcell3.qb)={vdd-0.08}
.nodeset v(xones.xcell4.q)={vdd-0.08} v(xones.xcell4.qb)=0.08 v(xzeros.xcell4.q)=0.08 v(xzeros.xcell4.qb)={vdd-0.08}
.nodeset v(xones.xcell5.q)={vdd-0.08} v(xones.xcell5.qb)=0.08 v(xzeros.xcell5.q)=0.08 v(xzeros.xcell5.qb)={vdd-0.08}
.nodeset v(xones.xcell6.q)={vdd-0.08} v(xones.xcell6.qb)=0.08 v(xzeros.xcell6.q)=0.08 v(xzeros.xcell6.qb)={vdd-0.08}
.nodeset v(xones.xcell7.q)={vdd-0.08} v(xones.xcell7.qb)=0.08 v(xzeros.xcell7.q)=0.08 v(xzeros.xcell7.qb)={vdd-0.08}
.nodeset v(xones.xcell8.q)={vdd-0.08} v(xones.xcell8.qb)=0.08 v(xzeros.xcell8.q)=0.08 v(xzeros.xcell8.qb)={vdd-0.08}
.nodeset v(xones.xcell9.q)={vdd-0.08} v(xones.xcell9.qb)=0.08 v(xzeros.xcell9.q)=0.08 v(xzeros.xcell9.qb)={vdd-0.08}
.nodeset v(xones.xcell10.q)={vdd-0.08} v(xones.xcell10.qb)=0.08 v(xzeros.xcell10.q)=0.08 v(xzeros.xcell10.qb)={vdd-0.08}
.nodeset v(xones.xcell11.q)={vdd-0.08} v(xones.xcell11.qb)=0.08 v(xzeros.xcell11.q)=0.08 v(xzeros.xcell11.qb)={vdd-0.08}
.nodeset v(xones.xcell12.q)={vdd-0.08} v(xones.xcell12.qb)=0.08 v(xzeros.xcell12.q)=0.08 v(xzeros.xcell12.qb)={vdd-0.08}
.nodeset v(xones.xcell13.q)={vdd-0.08} v(xones.xcell13.qb)=0.08 v(xzeros.xcell13.q)=0.08 v(xzeros.xcell13.qb)={vdd-0.08}
.nodeset v(xones.xcell14.q)={vdd-0.08} v(xones.xcell14.qb)=0.08 v(xzeros.xcell14.q)=0.08 v(xzeros.xcell14.qb)={vdd-0.08}
.nodeset v(xones.xcell15.q)={vdd-0.08} v(xones.xcell15.qb)=0.08 v(xzeros.xcell15.q)=0.08 v(xzeros.xcell15.qb)={vdd-0.08}

* rails near their hold levels, so newton starts on the right side of every cell
.nodeset v(xones.vvdd)={vdd-0.08} v(xones.vgnd)=0.08 v(xzeros.vvdd)={vdd-0.08} v(xzeros.vgnd)=0.08
.nodeset v(xones.xrails.hgate)={vdd-0.08} v(xones.xrails.fgate)=0.08 v(xzeros.xrails.hgate)={vdd-0.08} v(xzeros.xrails.fgate)=0.08

.control
set num_threads=1

* gmin 1e-18 S is about a thousandth of the cold column leakage
option gmin=1e-18

* newton gets more iterations from the nodesets, since gmin stepping forgets the stored states
option itl1=1000
op
let supply = v(vdd)
let well_bias_mv = 1000 * (supply - v(vnwp))
set well_bias_mv = $&well_bias_mv
let idd_hold = -i(vsupply)
let column_hold_na = 1e9 * idd_hold / 2
let ones_vvdd = 1000 * (supply - v(xones.vvdd))
let ones_vgnd = 1000 * v(xones.vgnd)
let zeros_vvdd = 1000 * (supply - v(xzeros.vvdd))
let zeros_vgnd = 1000 * v(xzeros.vgnd)

* a cell counts as lost unless its nodes sit more than half its supply apart
let margin = (v(xones.vvdd) - v(xones.vgnd)) / 2
let flipped = 0
let flipped = flipped + (v(xones.xcell0.q) - v(xones.xcell0.qb) lt margin) + (v(xzeros.xcell0.qb) - v(xzeros.xcell0.q) lt margin)
let flipped = flipped + (v(xones.xcell1.q) - v(xones.xcell1.qb) lt margin) + (v(xzeros.xcell1.qb) - v(xzeros.xcell1.q) lt margin)
let flipped = flipped + (v(xones.xcell2.q) - v(xones.xcell2.qb) lt margin) + (v(xzeros.xcell2.qb) - v(xzeros.xcell2.q) lt margin)
let flipped = flipped + (v(xones.xcell3.q) - v(xones.xcell3.qb) lt margin) + (v(xzeros.xcell3.qb) - v(xzeros.xcell3.q) lt margin)
let flipped = flipped + (v(xones.xcell4.q) - v(xones.xcell4.qb) lt margin) + (v(xzeros.xcell4.qb) - v(xzeros.xcell4.q) lt margin)
let flipped = flipped + (v(xones.xcell5.q) - v(xones.xcell5.qb) lt margin) + (v(xzeros.xcell5.qb) - v(xzeros.xcell5.q) lt margin)
let flipped = flipped + (v(xones.xcell6.q) - v(xones.xcell6.qb) lt margin) + (v(xzeros.xcell6.qb) - v(xzeros.xcell6.q) lt margin)
let flipped = flipped + (v(xones.xcell7.q) - v(xones.xcell7.qb) lt margin) + (v(xzeros.xcell7.qb) - v(xzeros.xcell7.q) lt margin)
let flipped = flipped + (v(xones.xcell8.q) - v(xones.xcell8.qb) lt margin) + (v(xzeros.xcell8.qb) - v(xzeros.xcell8.q) lt margin)
let flipped = flipped + (v(xones.xcell9.q) - v(xones.xcell9.qb) lt margin) + (v(xzeros.xcell9.qb) - v(xzeros.xcell9.q) lt margin)
let flipped = flipped + (v(xones.xcell10.q) - v(xones.xcell10.qb) lt margin) + (v(xzeros.xcell10.qb) - v(xzeros.xcell10.q) lt margin)
let flipped = flipped + (v(xones.xcell11.q) - v(xones.xcell11.qb) lt margin) + (v(xzeros.xcell11.qb) - v(xzeros.xcell11.q) lt margin)
let flipped = flipped + (v(xones.xcell12.q) - v(xones.xcell12.qb) lt margin) + (v(xzeros.xcell12.qb) - v(xzeros.xcell12.q) lt margin)
let flipped = flipped + (v(xones.xcell13.q) - v(xones.xcell13.qb) lt margin) + (v(xzeros.xcell13.qb) - v(xzeros.xcell13.q) lt margin)
let flipped = flipped + (v(xones.xcell14.q) - v(xones.xcell14.qb) lt margin) + (v(xzeros.xcell14.qb) - v(xzeros.xcell14.q) lt margin)
let flipped = flipped + (v(xones.xcell15.q) - v(xones.xcell15.qb) lt margin) + (v(xzeros.xcell15.qb) - v(xzeros.xcell15.q) lt margin)
set hold_state_errors = $&flipped
set column_hold_na = $&column_hold_na
set ones_vvdd = $&ones_vvdd
set ones_vgnd = $&ones_vgnd
set zeros_vvdd = $&zeros_vvdd
set zeros_vgnd = $&zeros_vgnd

* the same solution with a tenth of the gmin, so the droop is the circuit's
option gmin=1e-19
op
let shift_a = abs(1000 * (v(vdd) - v(xones.vvdd)) - $ones_vvdd)
let shift_b = abs(1000 * v(xones.vgnd) - $ones_vgnd)
let shift_c = abs(1000 * (v(vdd) - v(xzeros.vvdd)) - $zeros_vvdd)
let shift_d = abs(1000 * v(xzeros.vgnd) - $zeros_vgnd)
let gmin_shift_mv = max(max(shift_a, shift_b), max(shift_c, shift_d))

echo gmin_s = 1e-18
echo well_bias_mv = $well_bias_mv
echo gmin_shift_mv = $&gmin_shift_mv
echo hold_state_errors = $hold_state_errors
echo column_hold_na = $column_hold_na
echo vvdd_droop_mv = $ones_vvdd
echo vvdd_droop_mv = $zeros_vvdd
echo vgnd_droop_mv = $ones_vgnd
echo vgnd_droop_mv = $zeros_vgnd
echo droop_mv = $ones_vvdd
echo droop_mv = $zeros_vvdd
echo droop_mv = $ones_vgnd
echo droop_mv = $zeros_vgnd
.endc
.end
