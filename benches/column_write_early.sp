column write and read at one ftb level

.include ../cells/haisram6_column.spice

vsupply vdd 0 {vdd}

* footer bias during the write pulse
.param ftb_level=0.25

* stimulus, 1 kohm and 5 ns edges
vpdis pdis_drive 0 pwl(0 {vdd} 5u {vdd} 5.0050u 0 17.4u 0 17.4050u {vdd} 25u {vdd} 25.0050u 0 35.2u 0 35.2050u {vdd} 40u {vdd} 40.0050u 0 52.4u 0 52.4050u {vdd} 60u {vdd} 60.0050u 0 70.2u 0 70.2050u {vdd})
rpdis pdis_drive pdis 1k
vwde wde_drive 0 pwl(0 0 5u 0 5.0050u {vdd} 17.3u {vdd} 17.3050u 0 40u 0 40.0050u {vdd} 52.3u {vdd} 52.3050u 0)
rwde wde_drive wde 1k
vwdeb wdeb_drive 0 pwl(0 {vdd} 5u {vdd} 5.0050u 0 17.3u 0 17.3050u {vdd} 40u {vdd} 40.0050u 0 52.3u 0 52.3050u {vdd})
rwdeb wdeb_drive wdeb 1k
vwrp wrp_drive 0 pwl(0 0 5u 0 5.0050u {vdd} 14u {vdd} 14.0050u 0 40u 0 40.0050u {vdd} 49u {vdd} 49.0050u 0)
rwrp wrp_drive wrp 1k
vwrpb wrpb_drive 0 pwl(0 {vdd} 5u {vdd} 5.0050u 0 14u 0 14.0050u {vdd} 40u {vdd} 40.0050u 0 49u 0 49.0050u {vdd})
rwrpb wrpb_drive wrpb 1k
vftb ftb_drive 0 pwl(0 0 5u 0 5.0050u {ftb_level} 14u {ftb_level} 14.0050u 0 40u 0 40.0050u {ftb_level} 49u {ftb_level} 49.0050u 0)
rftb ftb_drive ftb 1k
vwl0 wl0_drive 0 pwl(0 0 5.1u 0 5.1050u {vdd} 17.1u {vdd} 17.1050u 0 40.1u 0 40.1050u {vdd} 52.1u {vdd} 52.1050u 0)
rwl0 wl0_drive wl0 1k
vwlb0 wlb0_drive 0 pwl(0 {vdd} 5.1u {vdd} 5.1050u 0 17.1u 0 17.1050u {vdd} 25.05u {vdd} 25.0550u 0 35.05u 0 35.0550u {vdd} 40.1u {vdd} 40.1050u 0 52.1u 0 52.1050u {vdd} 60.05u {vdd} 60.0550u 0 70.05u 0 70.0550u {vdd})
rwlb0 wlb0_drive wlb0 1k
vrde rde_drive 0 pwl(0 0 25u 0 25.0050u {vdd} 35.1u {vdd} 35.1050u 0 60u 0 60.0050u {vdd} 70.1u {vdd} 70.1050u 0)
rrde rde_drive rde 1k
vrdeb rdeb_drive 0 pwl(0 {vdd} 25u {vdd} 25.0050u 0 35.1u 0 35.1050u {vdd} 60u {vdd} 60.0050u 0 70.1u 0 70.1050u {vdd})
rrdeb rdeb_drive rdeb 1k
vdq dq_drive 0 pwl(0 {vdd} 36u {vdd} 36.0050u 0)
rdq dq_drive dq 1k
vdqb dqb_drive 0 pwl(0 0 36u 0 36.0050u {vdd})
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
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(dout)=0 v(xio.keep)={vdd}

.save v(vdd) v(xcol.xcell0.qb) v(bl) v(wl0) v(wlb0) v(dout) v(xio.sense) v(xcol.vvdd) v(xcol.vgnd) v(xcol.xcell0.q) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell3.q) v(xcol.xcell4.q) v(xcol.xcell5.q) v(xcol.xcell6.q) v(xcol.xcell7.q) v(xcol.xcell8.q) v(xcol.xcell9.q) v(xcol.xcell10.q) v(xcol.xcell11.q) v(xcol.xcell12.q) v(xcol.xcell13.q) v(xcol.xcell14.q) v(xcol.xcell15.q)

.control
set num_threads=1
tran 10n 75u
let half = v(vdd)[0] / 2
set half = $&half

* write 1 into row 0, then read it
meas tran w1_t trig v(wl0) val=$half rise=1 targ v(xcol.xcell0.qb) val=$half fall=1
meas tran w1_q find v(xcol.xcell0.q) at=20u
meas tran w1_vvdd min v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vgnd max v(xcol.vgnd) from=5u to=17.4u
meas tran r1_bl trig v(wlb0) val=$half fall=2 targ v(xio.sense) val=$half fall=1 td=24u
meas tran r1_dout trig v(wlb0) val=$half fall=2 targ v(dout) val=$half rise=1 td=24u
meas tran r1_held find v(dout) at=38u

* write 0 into row 0, then read it
meas tran w0_t trig v(wl0) val=$half rise=2 targ v(xcol.xcell0.qb) val=$half rise=1 td=39u
meas tran w0_q find v(xcol.xcell0.q) at=55u
meas tran w0_vvdd min v(xcol.vvdd) from=40u to=52.4u
meas tran w0_vgnd max v(xcol.vgnd) from=40u to=52.4u
meas tran r0_blmax max v(bl) from=60.1u to=70.05u
meas tran r0_held find v(dout) at=74u
meas tran keep1 find v(xcol.xcell1.q) at=74u
meas tran keep2 find v(xcol.xcell2.q) at=74u
meas tran keep3 find v(xcol.xcell3.q) at=74u
meas tran keep4 find v(xcol.xcell4.q) at=74u
meas tran keep5 find v(xcol.xcell5.q) at=74u
meas tran keep6 find v(xcol.xcell6.q) at=74u
meas tran keep7 find v(xcol.xcell7.q) at=74u
meas tran keep8 find v(xcol.xcell8.q) at=74u
meas tran keep9 find v(xcol.xcell9.q) at=74u
meas tran keep10 find v(xcol.xcell10.q) at=74u
meas tran keep11 find v(xcol.xcell11.q) at=74u
meas tran keep12 find v(xcol.xcell12.q) at=74u
meas tran keep13 find v(xcol.xcell13.q) at=74u
meas tran keep14 find v(xcol.xcell14.q) at=74u
meas tran keep15 find v(xcol.xcell15.q) at=74u

let supply = 2 * half
let write1_us = 1e6 * w1_t
let write1_ok = w1_q gt half
let write1_vvdd_droop_mv = 1000 * (supply - w1_vvdd)
let write1_vgnd_droop_mv = 1000 * w1_vgnd
let read1_bl_us = 1e6 * r1_bl
let read1_dout_us = 1e6 * r1_dout
let read1_ok = r1_held gt half
let write0_us = 1e6 * w0_t
let write0_ok = w0_q lt half
let write0_vvdd_droop_mv = 1000 * (supply - w0_vvdd)
let write0_vgnd_droop_mv = 1000 * w0_vgnd
let read0_bl_max_mv = 1000 * r0_blmax
let read0_ok = r0_held lt half
let others_errors = 0
let others_errors = others_errors + ((keep1 gt half) ne 1)
let others_errors = others_errors + ((keep2 gt half) ne 0)
let others_errors = others_errors + ((keep3 gt half) ne 1)
let others_errors = others_errors + ((keep4 gt half) ne 0)
let others_errors = others_errors + ((keep5 gt half) ne 1)
let others_errors = others_errors + ((keep6 gt half) ne 0)
let others_errors = others_errors + ((keep7 gt half) ne 1)
let others_errors = others_errors + ((keep8 gt half) ne 0)
let others_errors = others_errors + ((keep9 gt half) ne 1)
let others_errors = others_errors + ((keep10 gt half) ne 0)
let others_errors = others_errors + ((keep11 gt half) ne 1)
let others_errors = others_errors + ((keep12 gt half) ne 0)
let others_errors = others_errors + ((keep13 gt half) ne 1)
let others_errors = others_errors + ((keep14 gt half) ne 0)
let others_errors = others_errors + ((keep15 gt half) ne 1)
echo write1_us = $&write1_us
echo write1_ok = $&write1_ok
echo write1_vvdd_droop_mv = $&write1_vvdd_droop_mv
echo write1_vgnd_droop_mv = $&write1_vgnd_droop_mv
echo read1_bl_us = $&read1_bl_us
echo read1_dout_us = $&read1_dout_us
echo read1_ok = $&read1_ok
echo write0_us = $&write0_us
echo write0_ok = $&write0_ok
echo write0_vvdd_droop_mv = $&write0_vvdd_droop_mv
echo write0_vgnd_droop_mv = $&write0_vgnd_droop_mv
echo read0_bl_max_mv = $&read0_bl_max_mv
echo read0_ok = $&read0_ok
echo others_errors = $&others_errors
.endc
.end
