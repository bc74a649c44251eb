# haisram6_column: 16 cells in one orientation from row 0 at the bottom, dummy poly at both ends,
# the rails above row 15; the bitline leaves at the bottom

set rows 16
set y_top [expr {$rows * $cell_height}]
set y_rails [grid [expr {$y_top + 1.30}]]
set y_bottom -1.00

start_cell haisram6_column

for {set row 0} {$row < $rows} {incr row} {
    set y [grid [expr {$row * $cell_height}]]
    box 0um ${y}um 0um ${y}um
    getcell haisram6_bitcell child 0 0
}
box 0um ${y_rails}um 0um ${y_rails}um
getcell haisram6_rails child 0 0

# dummy gates over the nmos and pmos columns
foreach y [list [expr {-0.75}] [expr {$y_top + 0.15}]] {
    vwire poly $x_n $y [expr {$y + 0.60}] $n_l
    vwire poly $x_p $y [expr {$y + 0.60}] $p_l
}

# the array's well runs into the rails' well
rect nwell $x_well [expr {$y_top - 0.10}] [expr {$x_vnwp + 0.40}] [expr {$y_rails + 0.10}]

# lines across the gaps, bitline out at the bottom
foreach x [list $x_vss $x_vnwp] {
    vwire metal2 $x $y_bottom $y_rails 0.30
}
foreach x [list $x_vgnd $x_vvdd] {
    vwire metal2 $x $y_top $y_rails 0.20
}
vwire metal2 $x_bl $y_bottom 0 0.20

# ports in the schematic's order
label_port bl metal2 $x_bl [expr {$y_bottom + 0.20}]
foreach {name y_line} [list wl $y_wl wlb $y_wlb] {
    for {set row 0} {$row < $rows} {incr row} {
        label_port $name$row metal3 [expr {$cell_width / 2.0}] [expr {$row * $cell_height + $y_line}]
    }
}
foreach net $controls {
    label_port $net metal3 [expr {$cell_width / 2.0}] [expr {$y_rails + [lindex [dict get $m3_lines $net] 0]}]
}
label_port vnwp metal2 $x_vnwp [expr {$y_bottom + 0.20}]
label_port vdd metal3 [expr {$cell_width / 2.0}] [expr {$y_rails + $y_vdd}]
label_port vss metal2 $x_vss [expr {$y_bottom + 0.20}]

box 0um ${y_bottom}um [grid $cell_width]um [grid [expr {$y_rails + $rails_height}]]um
property FIXED_BBOX [box values]
