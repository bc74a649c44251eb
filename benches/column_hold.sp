hold current of a column of ones and a column of zeros, with and without hold

.include ../cells/haisram6_column.spice

vsupply vdd 0 {vdd}

* idle, bitlines at 0 V
vhigh high 0 {vdd}
vhold hold_drive 0 0
vholdb holdb_drive 0 {vdd}
rhld hold_drive hld 1k
rhldb holdb_drive hldb 1k
rwrp 0 wrp 1k
rwrpb high wrpb 1k
rftb 0 ftb 1k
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
xones blones wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vdd 0 haisram6_column
xzeros blzeros wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vdd 0 haisram6_column

.nodeset v(xones.xcell0.q)={vdd} v(xones.xcell0.qb)=0 v(xzeros.xcell0.q)=0 v(xzeros.xcell0.qb)={vdd}
.nodeset v(xones.xcell1.q)={vdd} v(xones.xcell1.qb)=0 v(xzeros.xcell1.q)=0 v(xzeros.xcell1.qb)={vdd}
.nodeset v(xones.xcell2.q)={vdd} v(xones.xcell2.qb)=0 v(xzeros.xcell2.q)=0 v(xzeros.xcell2.qb)={vdd}
.nodeset v(xones.xcell3.q)={vdd} v(xones.xcell3.qb)=0 v(xzeros.xcell3.q)=0 v(xzeros.xcell3.qb)={vdd}
.nodeset v(xones.xcell4.q)={vdd} v(xones.xcell4.qb)=0 v(xzeros.xcell4.q)=0 v(xzeros.xcell4.qb)={vdd}
.nodeset v(xones.xcell5.q)={vdd} v(xones.xcell5.qb)=0 v(xzeros.xcell5.q)=0 v(xzeros.xcell5.qb)={vdd}
.nodeset v(xones.xcell6.q)={vdd} v(xones.xcell6.qb)=0 v(xzeros.xcell6.q)=0 v(xzeros.xcell6.qb)={vdd}
.nodeset v(xones.xcell7.q)={vdd} v(xones.xcell7.qb)=0 v(xzeros.xcell7.q)=0 v(xzeros.xcell7.qb)={vdd}
.nodeset v(xones.xcell8.q)={vdd} v(xones.xcell8.qb)=0 v(xzeros.xcell8.q)=0 v(xzeros.xcell8.qb)={vdd}
.nodeset v(xones.xcell9.q)={vdd} v(xones.xcell9.qb)=0 v(xzeros.xcell9.q)=0 v(xzeros.xcell9.qb)={vdd}
.nodeset v(xones.xcell10.q)={vdd} v(xones.xcell10.qb)=0 v(xzeros.xcell10.q)=0 v(xzeros.xcell10.qb)={vdd}
.nodeset v(xones.xcell11.q)={vdd} v(xones.xcell11.qb)=0 v(xzeros.xcell11.q)=0 v(xzeros.xcell11.qb)={vdd}
.nodeset v(xones.xcell12.q)={vdd} v(xones.xcell12.qb)=0 v(xzeros.xcell12.q)=0 v(xzeros.xcell12.qb)={vdd}
.nodeset v(xones.xcell13.q)={vdd} v(xones.xcell13.qb)=0 v(xzeros.xcell13.q)=0 v(xzeros.xcell13.qb)={vdd}
.nodeset v(xones.xcell14.q)={vdd} v(xones.xcell14.qb)=0 v(xzeros.xcell14.q)=0 v(xzeros.xcell14.qb)={vdd}
.nodeset v(xones.xcell15.q)={vdd} v(xones.xcell15.qb)=0 v(xzeros.xcell15.q)=0 v(xzeros.xcell15.qb)={vdd}

.control
set num_threads=1

* rails at the supply
op
let idd_normal = -i(vsupply)
set idd_normal = $&idd_normal

* rails in hold
alter vhold dc = $&v(vdd)
alter vholdb dc = 0
op
let idd_hold = -i(vsupply)
let ratio = $idd_normal / idd_hold
let column_normal_na = 1e9 * $idd_normal / 2
let column_hold_na = 1e9 * idd_hold / 2
let ones_vvdd_droop_mv = 1000 * (v(vdd) - v(xones.vvdd))
let ones_vgnd_droop_mv = 1000 * v(xones.vgnd)
let zeros_vvdd_droop_mv = 1000 * (v(vdd) - v(xzeros.vvdd))
let zeros_vgnd_droop_mv = 1000 * v(xzeros.vgnd)
echo column_normal_na = $&column_normal_na
echo column_hold_na = $&column_hold_na
echo ratio = $&ratio
echo ones_vvdd_droop_mv = $&ones_vvdd_droop_mv
echo ones_vgnd_droop_mv = $&ones_vgnd_droop_mv
echo zeros_vvdd_droop_mv = $&zeros_vvdd_droop_mv
echo zeros_vgnd_droop_mv = $&zeros_vgnd_droop_mv
.endc
.end
