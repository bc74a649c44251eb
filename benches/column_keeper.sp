column_keeper: dout kept after a read of 0 and a read of 1, trapezoidal rule at 0.2 us, then gear
vdd vdd 0 {vdd}
xwell vnwp vdd 0 haisram6_wellbias

* read of 0 from 5 us, read of 1 from 20 us; enables 20 ns apart in the order of the timing block
vpdis pdiss 0 pwl(0u {vdd} 5.000u {vdd} 5.005u 0 10.500u 0 10.505u {vdd} 20.000u {vdd} 20.005u 0 25.500u 0 25.505u {vdd})
rpdis pdiss pdis 1k
vkonb konbs 0 pwl(0u 0 5.100u 0 5.105u {vdd} 10.000u {vdd} 10.005u 0 20.100u 0 20.105u {vdd} 25.000u {vdd} 25.005u 0)
rkonb konbs konb 1k
vkon kons 0 pwl(0u {vdd} 5.120u {vdd} 5.125u 0 10.020u 0 10.025u {vdd} 20.120u {vdd} 20.125u 0 25.020u 0 25.025u {vdd})
rkon kons kon 1k
vrde rdes 0 pwl(0u 0 5.140u 0 5.145u {vdd} 10.040u {vdd} 10.045u 0 20.140u 0 20.145u {vdd} 25.040u {vdd} 25.045u 0)
rrde rdes rde 1k
vrdeb rdebs 0 pwl(0u {vdd} 5.160u {vdd} 5.165u 0 10.060u 0 10.065u {vdd} 20.160u {vdd} 20.165u 0 25.060u 0 25.065u {vdd})
rrdeb rdebs rdeb 1k
* a cell holding 1 charges the bitline over 1 us in the second read
vbl bls 0 pwl(0u 0 20.5u 0 21.5u {vdd} 25.5u {vdd} 25.6u 0)
rbl bls bl 100k
cbl bl 0 15f
vlow low 0 0
vhigh high 0 {vdd}

xio bl high low pdis low high rde rdeb kon konb dout vnwp vdd 0 haisram6_colio
xload dout 0 0 vnwp vdd doutb sky130_fd_sc_hd__inv_1
.ic v(dout)={vdd} v(xio.keep)=0

.control
set num_threads=1
let errors = 0

* trapezoidal rule at the largest step that the trim deck used
option method=trap
tran 10n 35u 0 0.2u
let half = v(vdd)[0] / 2
meas tran trap_read0 find v(dout) at=19.5u
meas tran trap_read1 find v(dout) at=34.5u
let trap_read0_mv = 1000 * trap_read0
let trap_read1_mv = 1000 * trap_read1
echo trap_read0_mv = $&trap_read0_mv
echo trap_read1_mv = $&trap_read1_mv
let errors = errors + (trap_read0 gt half) + (trap_read1 lt half)

* gear, as the whole-macro decks
option method=gear
tran 10n 35u 0 0.2u
let half = v(vdd)[0] / 2
meas tran gear_read0 find v(dout) at=19.5u
meas tran gear_read1 find v(dout) at=34.5u
let gear_read0_mv = 1000 * gear_read0
let gear_read1_mv = 1000 * gear_read1
echo gear_read0_mv = $&gear_read0_mv
echo gear_read1_mv = $&gear_read1_mv
let errors = errors + (gear_read0 gt half) + (gear_read1 lt half)
echo keeper_errors = $&errors
.endc
.end
