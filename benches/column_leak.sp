read of 0 against the leakage of 15 cells holding 1

.include ../cells/haisram6_column.spice

vsupply vdd 0 {vdd}




* stimulus, 1 kohm and 5 ns edges
vpdis pdis_drive 0 pwl(0 {vdd} 2u {vdd} 2.0050u 0)
rpdis pdis_drive pdis 1k
vwde wde_drive 0 pwl(0 0)
rwde wde_drive wde 1k
vwdeb wdeb_drive 0 pwl(0 {vdd})
rwdeb wdeb_drive wdeb 1k
vwrp wrp_drive 0 pwl(0 0)
rwrp wrp_drive wrp 1k
vwrpb wrpb_drive 0 pwl(0 {vdd})
rwrpb wrpb_drive wrpb 1k
vftb ftb_drive 0 pwl(0 0)
rftb ftb_drive ftb 1k
vwl0 wl0_drive 0 pwl(0 0)
rwl0 wl0_drive wl0 1k
vwlb0 wlb0_drive 0 pwl(0 {vdd} 2.05u {vdd} 2.0550u 0)
rwlb0 wlb0_drive wlb0 1k
vrde rde_drive 0 pwl(0 0 2u 0 2.0050u {vdd})
rrde rde_drive rde 1k
vrdeb rdeb_drive 0 pwl(0 {vdd} 2u {vdd} 2.0050u 0)
rrdeb rdeb_drive rdeb 1k
vdq dq_drive 0 pwl(0 0)
rdq dq_drive dq 1k
vdqb dqb_drive 0 pwl(0 {vdd})
rdqb dqb_drive dqb 1k
vhigh high 0 {vdd}
rlow_hld 0 hld 1k
rhldb high hldb 1k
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

* one column, its i/o and the dout load
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vdd 0 haisram6_column
xio bl dq dqb pdis wde wdeb rde rdeb rdeb rde dout vdd vdd 0 haisram6_colio
xload dout 0 0 vdd vdd doutb sky130_fd_sc_hd__inv_1

* stored data
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(dout)=0 v(xio.keep)={vdd}

.save v(vdd) v(xcol.xcell0.qb) v(bl) v(wl0) v(wlb0) v(dout) v(xio.sense) v(xcol.vvdd) v(xcol.vgnd) v(xcol.xcell0.q) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell3.q) v(xcol.xcell4.q) v(xcol.xcell5.q) v(xcol.xcell6.q) v(xcol.xcell7.q) v(xcol.xcell8.q) v(xcol.xcell9.q) v(xcol.xcell10.q) v(xcol.xcell11.q) v(xcol.xcell12.q) v(xcol.xcell13.q) v(xcol.xcell14.q) v(xcol.xcell15.q)

.control
set num_threads=1
tran 10n 40u
let half = v(vdd)[0] / 2
set half = $&half

* read of 0 from row 0 while the other 15 rows hold 1
meas tran bl_at_1us find v(bl) at=3.05u
meas tran bl_at_10us find v(bl) at=12.05u
* a failed measure keeps this value, the end of the window
let leak_flip = 37.95e-6
meas tran leak_flip trig v(wlb0) val=$half fall=1 targ v(dout) val=$half rise=1
let read0_bl_1us_mv = 1000 * bl_at_1us
let read0_bl_10us_mv = 1000 * bl_at_10us
let read0_pulse_limit_us = 1e6 * leak_flip
echo read0_bl_1us_mv = $&read0_bl_1us_mv
echo read0_bl_10us_mv = $&read0_bl_10us_mv
echo read0_pulse_limit_us = $&read0_pulse_limit_us
.endc
.end
