sense threshold of the column i/o during a read

.include ../cells/haisram6_column.spice

vsupply vdd 0 {vdd}
vbl bl 0 0
vlow low 0 0
vhigh high 0 {vdd}
xio bl low high low low high high low low high dout vdd vdd 0 haisram6_colio

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
let half = supply / 2
set half = $&half
dc vbl 0 $supply 1m
meas dc threshold when v(xio.sense)=$half
let threshold_mv = 1000 * threshold
echo threshold_mv = $&threshold_mv
.endc
.end
