column write and read at every footer code

.include ../cells/haisram6_column.spice

.param code0=0 code1=0 code2=0

vsupply vdd 0 {vdd}

* well bias
xwell vnwp vdd 0 haisram6_wellbias

* footer code, static through the run
vc0 c0_drive 0 {code0*vdd}
rc0 c0_drive c0 1k
vcb0 cb0_drive 0 {vdd-code0*vdd}
rcb0 cb0_drive cb0 1k
vc1 c1_drive 0 {code1*vdd}
rc1 c1_drive c1 1k
vcb1 cb1_drive 0 {vdd-code1*vdd}
rcb1 cb1_drive cb1 1k
vc2 c2_drive 0 {code2*vdd}
rc2 c2_drive c2 1k
vcb2 cb2_drive 0 {vdd-code2*vdd}
rcb2 cb2_drive cb2 1k

* stimulus, 1 kohm and 5 ns edges
vpdis pdis_drive 0 pwl(0 {vdd} 5u {vdd} 5.0050u 0 17.4u 0 17.4050u {vdd} 25u {vdd} 25.0050u 0 35.2u 0 35.2050u {vdd} 40u {vdd} 40.0050u 0 52.4u 0 52.4050u {vdd} 60u {vdd} 60.0050u 0 70.2u 0 70.2050u {vdd})
rpdis pdis_drive pdis 1k
vwde wde_drive 0 pwl(0 0 5u 0 5.0050u {vdd} 17.3u {vdd} 17.3050u 0 40u 0 40.0050u {vdd} 52.3u {vdd} 52.3050u 0)
rwde wde_drive wde 1k
vwdeb wdeb_drive 0 pwl(0 {vdd} 5u {vdd} 5.0050u 0 17.3u 0 17.3050u {vdd} 40u {vdd} 40.0050u 0 52.3u 0 52.3050u {vdd})
rwdeb wdeb_drive wdeb 1k
vwrp wrp_drive 0 pwl(0 0 5u 0 5.0050u {vdd} 17.2u {vdd} 17.2050u 0 40u 0 40.0050u {vdd} 52.2u {vdd} 52.2050u 0)
rwrp wrp_drive wrp 1k
vwrpb wrpb_drive 0 pwl(0 {vdd} 5u {vdd} 5.0050u 0 17.2u 0 17.2050u {vdd} 40u {vdd} 40.0050u 0 52.2u 0 52.2050u {vdd})
rwrpb wrpb_drive wrpb 1k
vwl0 wl0_drive 0 pwl(0 0 5.1u 0 5.1050u {vdd} 17.1u {vdd} 17.1050u 0 40.1u 0 40.1050u {vdd} 52.1u {vdd} 52.1050u 0)
rwl0 wl0_drive wl0 1k
vwlb0 wlb0_drive 0 pwl(0 {vdd} 5.1u {vdd} 5.1050u 0 17.1u 0 17.1050u {vdd} 25.05u {vdd} 25.0550u 0 35.05u 0 35.0550u {vdd} 40.1u {vdd} 40.1050u 0 52.1u 0 52.1050u {vdd} 60.05u {vdd} 60.0550u 0 70.05u 0 70.0550u {vdd})
rwlb0 wlb0_drive wlb0 1k
vrde rde_drive 0 pwl(0 0 25u 0 25.0050u {vdd} 35.1u {vdd} 35.1050u 0 60u 0 60.0050u {vdd} 70.1u {vdd} 70.1050u 0)
rrde rde_drive rde 1k
vrdeb rdeb_drive 0 pwl(0 {vdd} 25u {vdd} 25.0050u 0 35.1u 0 35.1050u {vdd} 60u {vdd} 60.0050u 0 70.1u 0 70.1050u {vdd})
rrdeb rdeb_drive rdeb 1k
* keeper off before rde rises and on before it falls, as the timing block orders them
vkonb konb_drive 0 pwl(0 0 24.9u 0 24.9050u {vdd} 35.0u {vdd} 35.0050u 0 59.9u 0 59.9050u {vdd} 70.0u {vdd} 70.0050u 0)
rkonb konb_drive konb 1k
vkon kon_drive 0 pwl(0 {vdd} 24.95u {vdd} 24.9550u 0 35.05u 0 35.0550u {vdd} 59.95u {vdd} 59.9550u 0 70.05u 0 70.0550u {vdd})
rkon kon_drive kon 1k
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

* one column, its i/o, the footer bias and the dout load
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_column
xio bl dq dqb pdis wde wdeb rde rdeb kon konb dout vnwp vdd 0 haisram6_colio
xbias c0 c1 c2 cb0 cb1 cb2 wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_ftbias
* the other 15 columns' footer gates and the wire across them
cwftb ftb 0 20f
xload dout 0 0 vnwp vdd doutb sky130_fd_sc_hd__inv_1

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

.save v(vdd) v(vnwp) v(ftb) v(xcol.xcell0.qb) v(bl) v(wl0) v(wlb0) v(dout) v(xio.sense) v(xcol.vvdd) v(xcol.vgnd) v(xcol.xcell0.q) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell3.q) v(xcol.xcell4.q) v(xcol.xcell5.q) v(xcol.xcell6.q) v(xcol.xcell7.q) v(xcol.xcell8.q) v(xcol.xcell9.q) v(xcol.xcell10.q) v(xcol.xcell11.q) v(xcol.xcell12.q) v(xcol.xcell13.q) v(xcol.xcell14.q) v(xcol.xcell15.q)

.control
set num_threads=1

* code 0
alterparam code0=0
alterparam code1=0
alterparam code2=0
reset
tran 10n 75u
meas tran nwp_level find v(vnwp) at=4u
let well_bias_mv = 1000 * (v(vdd)[0] - nwp_level)
echo well_bias_mv = $&well_bias_mv
let half = v(vdd)[0] / 2
set half = $&half
let w1_t = -1e-6
let w0_t = -1e-6
let r1_bl = -1e-6
let r1_dout = -1e-6
meas tran w1_t trig v(wl0) val=$half rise=1 targ v(xcol.xcell0.qb) val=$half fall=1
meas tran w1_q find v(xcol.xcell0.q) at=20u
meas tran w1_vvdd_min min v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vvdd_max max v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vgnd max v(xcol.vgnd) from=5u to=17.4u
meas tran w1_ftb find v(ftb) at=17u
meas tran r1_bl trig v(wlb0) val=$half fall=2 targ v(xio.sense) val=$half fall=1 td=24u
meas tran r1_dout trig v(wlb0) val=$half fall=2 targ v(dout) val=$half rise=1 td=24u
meas tran r1_held find v(dout) at=38u
meas tran w0_t trig v(wl0) val=$half rise=2 targ v(xcol.xcell0.qb) val=$half rise=1 td=39u
meas tran w0_q find v(xcol.xcell0.q) at=55u
meas tran w0_vvdd_min min v(xcol.vvdd) from=40u to=52.4u
meas tran w0_vvdd_max max v(xcol.vvdd) from=40u to=52.4u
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
let code0_write1_us = 1e6 * w1_t
let code0_write1_ok = w1_q gt half
let code0_write1_vgnd_peak_mv = 1000 * w1_vgnd
let code0_write1_vvdd_min_mv = 1000 * w1_vvdd_min
let code0_write1_vvdd_peak_mv = 1000 * w1_vvdd_max
let code0_ftb_mv = 1000 * w1_ftb
let code0_read1_bl_us = 1e6 * r1_bl
let code0_read1_dout_us = 1e6 * r1_dout
let code0_read1_ok = r1_held gt half
let code0_write0_us = 1e6 * w0_t
let code0_write0_ok = w0_q lt half
let code0_write0_vgnd_peak_mv = 1000 * w0_vgnd
let code0_write0_vvdd_min_mv = 1000 * w0_vvdd_min
let code0_write0_vvdd_peak_mv = 1000 * w0_vvdd_max
let code0_read0_bl_max_mv = 1000 * r0_blmax
let code0_read0_ok = r0_held lt half
let code0_others_errors = 0
let code0_others_errors = code0_others_errors + ((keep1 gt half) ne 1)
let code0_others_errors = code0_others_errors + ((keep2 gt half) ne 0)
let code0_others_errors = code0_others_errors + ((keep3 gt half) ne 1)
let code0_others_errors = code0_others_errors + ((keep4 gt half) ne 0)
let code0_others_errors = code0_others_errors + ((keep5 gt half) ne 1)
let code0_others_errors = code0_others_errors + ((keep6 gt half) ne 0)
let code0_others_errors = code0_others_errors + ((keep7 gt half) ne 1)
let code0_others_errors = code0_others_errors + ((keep8 gt half) ne 0)
let code0_others_errors = code0_others_errors + ((keep9 gt half) ne 1)
let code0_others_errors = code0_others_errors + ((keep10 gt half) ne 0)
let code0_others_errors = code0_others_errors + ((keep11 gt half) ne 1)
let code0_others_errors = code0_others_errors + ((keep12 gt half) ne 0)
let code0_others_errors = code0_others_errors + ((keep13 gt half) ne 1)
let code0_others_errors = code0_others_errors + ((keep14 gt half) ne 0)
let code0_others_errors = code0_others_errors + ((keep15 gt half) ne 1)
echo code0_ftb_mv = $&code0_ftb_mv
echo code0_write1_us = $&code0_write1_us
echo code0_write1_ok = $&code0_write1_ok
echo code0_write1_vgnd_peak_mv = $&code0_write1_vgnd_peak_mv
echo code0_write1_vvdd_min_mv = $&code0_write1_vvdd_min_mv
echo code0_write1_vvdd_peak_mv = $&code0_write1_vvdd_peak_mv
echo code0_read1_bl_us = $&code0_read1_bl_us
echo code0_read1_dout_us = $&code0_read1_dout_us
echo code0_read1_ok = $&code0_read1_ok
echo code0_write0_us = $&code0_write0_us
echo code0_write0_ok = $&code0_write0_ok
echo code0_write0_vgnd_peak_mv = $&code0_write0_vgnd_peak_mv
echo code0_write0_vvdd_min_mv = $&code0_write0_vvdd_min_mv
echo code0_write0_vvdd_peak_mv = $&code0_write0_vvdd_peak_mv
echo code0_read0_bl_max_mv = $&code0_read0_bl_max_mv
echo code0_read0_ok = $&code0_read0_ok
echo code0_others_errors = $&code0_others_errors

* code 1
alterparam code0=1
alterparam code1=0
alterparam code2=0
reset
tran 10n 75u
let half = v(vdd)[0] / 2
set half = $&half
let w1_t = -1e-6
let w0_t = -1e-6
let r1_bl = -1e-6
let r1_dout = -1e-6
meas tran w1_t trig v(wl0) val=$half rise=1 targ v(xcol.xcell0.qb) val=$half fall=1
meas tran w1_q find v(xcol.xcell0.q) at=20u
meas tran w1_vvdd_min min v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vvdd_max max v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vgnd max v(xcol.vgnd) from=5u to=17.4u
meas tran w1_ftb find v(ftb) at=17u
meas tran r1_bl trig v(wlb0) val=$half fall=2 targ v(xio.sense) val=$half fall=1 td=24u
meas tran r1_dout trig v(wlb0) val=$half fall=2 targ v(dout) val=$half rise=1 td=24u
meas tran r1_held find v(dout) at=38u
meas tran w0_t trig v(wl0) val=$half rise=2 targ v(xcol.xcell0.qb) val=$half rise=1 td=39u
meas tran w0_q find v(xcol.xcell0.q) at=55u
meas tran w0_vvdd_min min v(xcol.vvdd) from=40u to=52.4u
meas tran w0_vvdd_max max v(xcol.vvdd) from=40u to=52.4u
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
let code1_write1_us = 1e6 * w1_t
let code1_write1_ok = w1_q gt half
let code1_write1_vgnd_peak_mv = 1000 * w1_vgnd
let code1_write1_vvdd_min_mv = 1000 * w1_vvdd_min
let code1_write1_vvdd_peak_mv = 1000 * w1_vvdd_max
let code1_ftb_mv = 1000 * w1_ftb
let code1_read1_bl_us = 1e6 * r1_bl
let code1_read1_dout_us = 1e6 * r1_dout
let code1_read1_ok = r1_held gt half
let code1_write0_us = 1e6 * w0_t
let code1_write0_ok = w0_q lt half
let code1_write0_vgnd_peak_mv = 1000 * w0_vgnd
let code1_write0_vvdd_min_mv = 1000 * w0_vvdd_min
let code1_write0_vvdd_peak_mv = 1000 * w0_vvdd_max
let code1_read0_bl_max_mv = 1000 * r0_blmax
let code1_read0_ok = r0_held lt half
let code1_others_errors = 0
let code1_others_errors = code1_others_errors + ((keep1 gt half) ne 1)
let code1_others_errors = code1_others_errors + ((keep2 gt half) ne 0)
let code1_others_errors = code1_others_errors + ((keep3 gt half) ne 1)
let code1_others_errors = code1_others_errors + ((keep4 gt half) ne 0)
let code1_others_errors = code1_others_errors + ((keep5 gt half) ne 1)
let code1_others_errors = code1_others_errors + ((keep6 gt half) ne 0)
let code1_others_errors = code1_others_errors + ((keep7 gt half) ne 1)
let code1_others_errors = code1_others_errors + ((keep8 gt half) ne 0)
let code1_others_errors = code1_others_errors + ((keep9 gt half) ne 1)
let code1_others_errors = code1_others_errors + ((keep10 gt half) ne 0)
let code1_others_errors = code1_others_errors + ((keep11 gt half) ne 1)
let code1_others_errors = code1_others_errors + ((keep12 gt half) ne 0)
let code1_others_errors = code1_others_errors + ((keep13 gt half) ne 1)
let code1_others_errors = code1_others_errors + ((keep14 gt half) ne 0)
let code1_others_errors = code1_others_errors + ((keep15 gt half) ne 1)
echo code1_ftb_mv = $&code1_ftb_mv
echo code1_write1_us = $&code1_write1_us
echo code1_write1_ok = $&code1_write1_ok
echo code1_write1_vgnd_peak_mv = $&code1_write1_vgnd_peak_mv
echo code1_write1_vvdd_min_mv = $&code1_write1_vvdd_min_mv
echo code1_write1_vvdd_peak_mv = $&code1_write1_vvdd_peak_mv
echo code1_read1_bl_us = $&code1_read1_bl_us
echo code1_read1_dout_us = $&code1_read1_dout_us
echo code1_read1_ok = $&code1_read1_ok
echo code1_write0_us = $&code1_write0_us
echo code1_write0_ok = $&code1_write0_ok
echo code1_write0_vgnd_peak_mv = $&code1_write0_vgnd_peak_mv
echo code1_write0_vvdd_min_mv = $&code1_write0_vvdd_min_mv
echo code1_write0_vvdd_peak_mv = $&code1_write0_vvdd_peak_mv
echo code1_read0_bl_max_mv = $&code1_read0_bl_max_mv
echo code1_read0_ok = $&code1_read0_ok
echo code1_others_errors = $&code1_others_errors

* code 2
alterparam code0=0
alterparam code1=1
alterparam code2=0
reset
tran 10n 75u
let half = v(vdd)[0] / 2
set half = $&half
let w1_t = -1e-6
let w0_t = -1e-6
let r1_bl = -1e-6
let r1_dout = -1e-6
meas tran w1_t trig v(wl0) val=$half rise=1 targ v(xcol.xcell0.qb) val=$half fall=1
meas tran w1_q find v(xcol.xcell0.q) at=20u
meas tran w1_vvdd_min min v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vvdd_max max v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vgnd max v(xcol.vgnd) from=5u to=17.4u
meas tran w1_ftb find v(ftb) at=17u
meas tran r1_bl trig v(wlb0) val=$half fall=2 targ v(xio.sense) val=$half fall=1 td=24u
meas tran r1_dout trig v(wlb0) val=$half fall=2 targ v(dout) val=$half rise=1 td=24u
meas tran r1_held find v(dout) at=38u
meas tran w0_t trig v(wl0) val=$half rise=2 targ v(xcol.xcell0.qb) val=$half rise=1 td=39u
meas tran w0_q find v(xcol.xcell0.q) at=55u
meas tran w0_vvdd_min min v(xcol.vvdd) from=40u to=52.4u
meas tran w0_vvdd_max max v(xcol.vvdd) from=40u to=52.4u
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
let code2_write1_us = 1e6 * w1_t
let code2_write1_ok = w1_q gt half
let code2_write1_vgnd_peak_mv = 1000 * w1_vgnd
let code2_write1_vvdd_min_mv = 1000 * w1_vvdd_min
let code2_write1_vvdd_peak_mv = 1000 * w1_vvdd_max
let code2_ftb_mv = 1000 * w1_ftb
let code2_read1_bl_us = 1e6 * r1_bl
let code2_read1_dout_us = 1e6 * r1_dout
let code2_read1_ok = r1_held gt half
let code2_write0_us = 1e6 * w0_t
let code2_write0_ok = w0_q lt half
let code2_write0_vgnd_peak_mv = 1000 * w0_vgnd
let code2_write0_vvdd_min_mv = 1000 * w0_vvdd_min
let code2_write0_vvdd_peak_mv = 1000 * w0_vvdd_max
let code2_read0_bl_max_mv = 1000 * r0_blmax
let code2_read0_ok = r0_held lt half
let code2_others_errors = 0
let code2_others_errors = code2_others_errors + ((keep1 gt half) ne 1)
let code2_others_errors = code2_others_errors + ((keep2 gt half) ne 0)
let code2_others_errors = code2_others_errors + ((keep3 gt half) ne 1)
let code2_others_errors = code2_others_errors + ((keep4 gt half) ne 0)
let code2_others_errors = code2_others_errors + ((keep5 gt half) ne 1)
let code2_others_errors = code2_others_errors + ((keep6 gt half) ne 0)
let code2_others_errors = code2_others_errors + ((keep7 gt half) ne 1)
let code2_others_errors = code2_others_errors + ((keep8 gt half) ne 0)
let code2_others_errors = code2_others_errors + ((keep9 gt half) ne 1)
let code2_others_errors = code2_others_errors + ((keep10 gt half) ne 0)
let code2_others_errors = code2_others_errors + ((keep11 gt half) ne 1)
let code2_others_errors = code2_others_errors + ((keep12 gt half) ne 0)
let code2_others_errors = code2_others_errors + ((keep13 gt half) ne 1)
let code2_others_errors = code2_others_errors + ((keep14 gt half) ne 0)
let code2_others_errors = code2_others_errors + ((keep15 gt half) ne 1)
echo code2_ftb_mv = $&code2_ftb_mv
echo code2_write1_us = $&code2_write1_us
echo code2_write1_ok = $&code2_write1_ok
echo code2_write1_vgnd_peak_mv = $&code2_write1_vgnd_peak_mv
echo code2_write1_vvdd_min_mv = $&code2_write1_vvdd_min_mv
echo code2_write1_vvdd_peak_mv = $&code2_write1_vvdd_peak_mv
echo code2_read1_bl_us = $&code2_read1_bl_us
echo code2_read1_dout_us = $&code2_read1_dout_us
echo code2_read1_ok = $&code2_read1_ok
echo code2_write0_us = $&code2_write0_us
echo code2_write0_ok = $&code2_write0_ok
echo code2_write0_vgnd_peak_mv = $&code2_write0_vgnd_peak_mv
echo code2_write0_vvdd_min_mv = $&code2_write0_vvdd_min_mv
echo code2_write0_vvdd_peak_mv = $&code2_write0_vvdd_peak_mv
echo code2_read0_bl_max_mv = $&code2_read0_bl_max_mv
echo code2_read0_ok = $&code2_read0_ok
echo code2_others_errors = $&code2_others_errors

* code 3
alterparam code0=1
alterparam code1=1
alterparam code2=0
reset
tran 10n 75u
let half = v(vdd)[0] / 2
set half = $&half
let w1_t = -1e-6
let w0_t = -1e-6
let r1_bl = -1e-6
let r1_dout = -1e-6
meas tran w1_t trig v(wl0) val=$half rise=1 targ v(xcol.xcell0.qb) val=$half fall=1
meas tran w1_q find v(xcol.xcell0.q) at=20u
meas tran w1_vvdd_min min v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vvdd_max max v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vgnd max v(xcol.vgnd) from=5u to=17.4u
meas tran w1_ftb find v(ftb) at=17u
meas tran r1_bl trig v(wlb0) val=$half fall=2 targ v(xio.sense) val=$half fall=1 td=24u
meas tran r1_dout trig v(wlb0) val=$half fall=2 targ v(dout) val=$half rise=1 td=24u
meas tran r1_held find v(dout) at=38u
meas tran w0_t trig v(wl0) val=$half rise=2 targ v(xcol.xcell0.qb) val=$half rise=1 td=39u
meas tran w0_q find v(xcol.xcell0.q) at=55u
meas tran w0_vvdd_min min v(xcol.vvdd) from=40u to=52.4u
meas tran w0_vvdd_max max v(xcol.vvdd) from=40u to=52.4u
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
let code3_write1_us = 1e6 * w1_t
let code3_write1_ok = w1_q gt half
let code3_write1_vgnd_peak_mv = 1000 * w1_vgnd
let code3_write1_vvdd_min_mv = 1000 * w1_vvdd_min
let code3_write1_vvdd_peak_mv = 1000 * w1_vvdd_max
let code3_ftb_mv = 1000 * w1_ftb
let code3_read1_bl_us = 1e6 * r1_bl
let code3_read1_dout_us = 1e6 * r1_dout
let code3_read1_ok = r1_held gt half
let code3_write0_us = 1e6 * w0_t
let code3_write0_ok = w0_q lt half
let code3_write0_vgnd_peak_mv = 1000 * w0_vgnd
let code3_write0_vvdd_min_mv = 1000 * w0_vvdd_min
let code3_write0_vvdd_peak_mv = 1000 * w0_vvdd_max
let code3_read0_bl_max_mv = 1000 * r0_blmax
let code3_read0_ok = r0_held lt half
let code3_others_errors = 0
let code3_others_errors = code3_others_errors + ((keep1 gt half) ne 1)
let code3_others_errors = code3_others_errors + ((keep2 gt half) ne 0)
let code3_others_errors = code3_others_errors + ((keep3 gt half) ne 1)
let code3_others_errors = code3_others_errors + ((keep4 gt half) ne 0)
let code3_others_errors = code3_others_errors + ((keep5 gt half) ne 1)
let code3_others_errors = code3_others_errors + ((keep6 gt half) ne 0)
let code3_others_errors = code3_others_errors + ((keep7 gt half) ne 1)
let code3_others_errors = code3_others_errors + ((keep8 gt half) ne 0)
let code3_others_errors = code3_others_errors + ((keep9 gt half) ne 1)
let code3_others_errors = code3_others_errors + ((keep10 gt half) ne 0)
let code3_others_errors = code3_others_errors + ((keep11 gt half) ne 1)
let code3_others_errors = code3_others_errors + ((keep12 gt half) ne 0)
let code3_others_errors = code3_others_errors + ((keep13 gt half) ne 1)
let code3_others_errors = code3_others_errors + ((keep14 gt half) ne 0)
let code3_others_errors = code3_others_errors + ((keep15 gt half) ne 1)
echo code3_ftb_mv = $&code3_ftb_mv
echo code3_write1_us = $&code3_write1_us
echo code3_write1_ok = $&code3_write1_ok
echo code3_write1_vgnd_peak_mv = $&code3_write1_vgnd_peak_mv
echo code3_write1_vvdd_min_mv = $&code3_write1_vvdd_min_mv
echo code3_write1_vvdd_peak_mv = $&code3_write1_vvdd_peak_mv
echo code3_read1_bl_us = $&code3_read1_bl_us
echo code3_read1_dout_us = $&code3_read1_dout_us
echo code3_read1_ok = $&code3_read1_ok
echo code3_write0_us = $&code3_write0_us
echo code3_write0_ok = $&code3_write0_ok
echo code3_write0_vgnd_peak_mv = $&code3_write0_vgnd_peak_mv
echo code3_write0_vvdd_min_mv = $&code3_write0_vvdd_min_mv
echo code3_write0_vvdd_peak_mv = $&code3_write0_vvdd_peak_mv
echo code3_read0_bl_max_mv = $&code3_read0_bl_max_mv
echo code3_read0_ok = $&code3_read0_ok
echo code3_others_errors = $&code3_others_errors

* code 4
alterparam code0=0
alterparam code1=0
alterparam code2=1
reset
tran 10n 75u
let half = v(vdd)[0] / 2
set half = $&half
let w1_t = -1e-6
let w0_t = -1e-6
let r1_bl = -1e-6
let r1_dout = -1e-6
meas tran w1_t trig v(wl0) val=$half rise=1 targ v(xcol.xcell0.qb) val=$half fall=1
meas tran w1_q find v(xcol.xcell0.q) at=20u
meas tran w1_vvdd_min min v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vvdd_max max v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vgnd max v(xcol.vgnd) from=5u to=17.4u
meas tran w1_ftb find v(ftb) at=17u
meas tran r1_bl trig v(wlb0) val=$half fall=2 targ v(xio.sense) val=$half fall=1 td=24u
meas tran r1_dout trig v(wlb0) val=$half fall=2 targ v(dout) val=$half rise=1 td=24u
meas tran r1_held find v(dout) at=38u
meas tran w0_t trig v(wl0) val=$half rise=2 targ v(xcol.xcell0.qb) val=$half rise=1 td=39u
meas tran w0_q find v(xcol.xcell0.q) at=55u
meas tran w0_vvdd_min min v(xcol.vvdd) from=40u to=52.4u
meas tran w0_vvdd_max max v(xcol.vvdd) from=40u to=52.4u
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
let code4_write1_us = 1e6 * w1_t
let code4_write1_ok = w1_q gt half
let code4_write1_vgnd_peak_mv = 1000 * w1_vgnd
let code4_write1_vvdd_min_mv = 1000 * w1_vvdd_min
let code4_write1_vvdd_peak_mv = 1000 * w1_vvdd_max
let code4_ftb_mv = 1000 * w1_ftb
let code4_read1_bl_us = 1e6 * r1_bl
let code4_read1_dout_us = 1e6 * r1_dout
let code4_read1_ok = r1_held gt half
let code4_write0_us = 1e6 * w0_t
let code4_write0_ok = w0_q lt half
let code4_write0_vgnd_peak_mv = 1000 * w0_vgnd
let code4_write0_vvdd_min_mv = 1000 * w0_vvdd_min
let code4_write0_vvdd_peak_mv = 1000 * w0_vvdd_max
let code4_read0_bl_max_mv = 1000 * r0_blmax
let code4_read0_ok = r0_held lt half
let code4_others_errors = 0
let code4_others_errors = code4_others_errors + ((keep1 gt half) ne 1)
let code4_others_errors = code4_others_errors + ((keep2 gt half) ne 0)
let code4_others_errors = code4_others_errors + ((keep3 gt half) ne 1)
let code4_others_errors = code4_others_errors + ((keep4 gt half) ne 0)
let code4_others_errors = code4_others_errors + ((keep5 gt half) ne 1)
let code4_others_errors = code4_others_errors + ((keep6 gt half) ne 0)
let code4_others_errors = code4_others_errors + ((keep7 gt half) ne 1)
let code4_others_errors = code4_others_errors + ((keep8 gt half) ne 0)
let code4_others_errors = code4_others_errors + ((keep9 gt half) ne 1)
let code4_others_errors = code4_others_errors + ((keep10 gt half) ne 0)
let code4_others_errors = code4_others_errors + ((keep11 gt half) ne 1)
let code4_others_errors = code4_others_errors + ((keep12 gt half) ne 0)
let code4_others_errors = code4_others_errors + ((keep13 gt half) ne 1)
let code4_others_errors = code4_others_errors + ((keep14 gt half) ne 0)
let code4_others_errors = code4_others_errors + ((keep15 gt half) ne 1)
echo code4_ftb_mv = $&code4_ftb_mv
echo code4_write1_us = $&code4_write1_us
echo code4_write1_ok = $&code4_write1_ok
echo code4_write1_vgnd_peak_mv = $&code4_write1_vgnd_peak_mv
echo code4_write1_vvdd_min_mv = $&code4_write1_vvdd_min_mv
echo code4_write1_vvdd_peak_mv = $&code4_write1_vvdd_peak_mv
echo code4_read1_bl_us = $&code4_read1_bl_us
echo code4_read1_dout_us = $&code4_read1_dout_us
echo code4_read1_ok = $&code4_read1_ok
echo code4_write0_us = $&code4_write0_us
echo code4_write0_ok = $&code4_write0_ok
echo code4_write0_vgnd_peak_mv = $&code4_write0_vgnd_peak_mv
echo code4_write0_vvdd_min_mv = $&code4_write0_vvdd_min_mv
echo code4_write0_vvdd_peak_mv = $&code4_write0_vvdd_peak_mv
echo code4_read0_bl_max_mv = $&code4_read0_bl_max_mv
echo code4_read0_ok = $&code4_read0_ok
echo code4_others_errors = $&code4_others_errors

* code 5
alterparam code0=1
alterparam code1=0
alterparam code2=1
reset
tran 10n 75u
let half = v(vdd)[0] / 2
set half = $&half
let w1_t = -1e-6
let w0_t = -1e-6
let r1_bl = -1e-6
let r1_dout = -1e-6
meas tran w1_t trig v(wl0) val=$half rise=1 targ v(xcol.xcell0.qb) val=$half fall=1
meas tran w1_q find v(xcol.xcell0.q) at=20u
meas tran w1_vvdd_min min v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vvdd_max max v(xcol.vvdd) from=5u to=17.4u
meas tran w1_vgnd max v(xcol.vgnd) from=5u to=17.4u
meas tran w1_ftb find v(ftb) at=17u
meas tran r1_bl trig v(wlb0) val=$half fall=2 targ v(xio.sense) val=$half fall=1 td=24u
meas tran r1_dout trig v(wlb0) val=$half fall=2 targ v(dout) val=$half rise=1 td=24u
meas tran r1_held find v(dout) at=38u
meas tran w0_t trig v(wl0) val=$half rise=2 targ v(xcol.xcell0.qb) val=$half rise=1 td=39u
meas tran w0_q find v(xcol.xcell0.q) at=55u
meas tran w0_vvdd_min min v(xcol.vvdd) from=40u to=52.4u
meas tran w0_vvdd_max max v(xcol.vvdd) from=40u to=52.4u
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
let code5_write1_us = 1e6 * w1_t
let code5_write1_ok = w1_q gt half
let code5_write1_vgnd_peak_mv = 1000 * w1_vgnd
let code5_write1_vvdd_min_mv = 1000 * w1_vvdd_min
let code5_write1_vvdd_peak_mv = 1000 * w1_vvdd_max
let code5_ftb_mv = 1000 * w1_ftb
let code5_read1_bl_us = 1e6 * r1_bl
let code5_read1_dout_us = 1e6 * r1_dout
let code5_read1_ok = r1_held gt half
let code5_write0_us = 1e6 * w0_t
let code5_write0_ok = w0_q lt half
let code5_write0_vgnd_peak_mv = 1000 * w0_vgnd
let code5_write0_vvdd_min_mv = 1000 * w0_vvdd_min
let code5_write0_vvdd_peak_mv = 1000 * w0_vvdd_max
let code5_read0_bl_max_mv = 1000 * r0_blmax
let code5_read0_ok = r0_held lt half
let code5_others_errors = 0
let code5_others_errors = code5_others_errors + ((keep1 gt half) ne 1)
let code5_others_errors = code5_others_errors + ((keep2 gt half) ne 0)
let code5_others_errors = code5_others_errors + ((keep3 gt half) ne 1)
let code5_others_errors = code5_others_errors + ((keep4 gt half) ne 0)
let code5_others_errors = code5_others_errors + ((keep5 gt half) ne 1)
let code5_others_errors = code5_others_errors + ((keep6 gt half) ne 0)
let code5_others_errors = code5_others_errors + ((keep7 gt half) ne 1)
let code5_others_errors = code5_others_errors + ((keep8 gt half) ne 0)
let code5_others_errors = code5_others_errors + ((keep9 gt half) ne 1)
let code5_others_errors = code5_others_errors + ((keep10 gt half) ne 0)
let code5_others_errors = code5_others_errors + ((keep11 gt half) ne 1)
let code5_others_errors = code5_others_errors + ((keep12 gt half) ne 0)
let code5_others_errors = code5_others_errors + ((keep13 gt half) ne 1)
let code5_others_errors = code5_others_errors + ((keep14 gt half) ne 0)
let code5_others_errors = code5_others_errors + ((keep15 gt half) ne 1)
echo code5_ftb_mv = $&code5_ftb_mv
echo code5_write1_us = $&code5_write1_us
echo code5_write1_ok = $&code5_write1_ok
echo code5_write1_vgnd_peak_mv = $&code5_write1_vgnd_peak_mv
echo code5_write1_vvdd_min_mv = $&code5_write1_vvdd_min_mv
echo code5_write1_vvdd_peak_mv = $&code5_write1_vvdd_peak_mv
echo code5_read1_bl_us = $&code5_read1_bl_us
echo code5_read1_dout_us = $&code5_read1_dout_us
echo code5_read1_ok = $&code5_read1_ok
echo code5_write0_us = $&code5_write0_us
echo code5_write0_ok = $&code5_write0_ok
echo code5_write0_vgnd_peak_mv = $&code5_write0_vgnd_peak_mv
echo code5_write0_vvdd_min_mv = $&code5_write0_vvdd_min_mv
echo code5_write0_vvdd_peak_mv = $&code5_write0_vvdd_peak_mv
echo code5_read0_bl_max_mv = $&code5_read0_bl_max_mv
echo code5_read0_ok = $&code5_read0_ok
echo code5_others_errors = $&code5_others_errors

.endc
.end
