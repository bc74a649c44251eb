read current of one cell holding 1 into a bitline held at 0.1 V

.include ../cells/haisram6_column.spice

vsupply vdd 0 {vdd}
vbl bl 0 0.1
xcell bl 0 0 vdd 0 vdd 0 haisram6_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
op
let read_na = 1e9 * i(vbl)
let q_mv = 1000 * v(xcell.q)
echo read_na = $&read_na
echo q_mv = $&q_mv
.endc
.end
