# haisram6_bitcell: access row at the bottom, half cell b above it, half cell a on top,
# nmos on the left, pmos in the n-well on the right

lassign [size_of haisram6_halfcell/xn] n_model n_w n_l
lassign [size_of haisram6_halfcell/xp] p_model p_w p_l
lassign [size_of haisram6_bitcell/xtn] tn_model tn_w tn_l
lassign [size_of haisram6_bitcell/xtp] tp_model tp_w tp_l

start_cell haisram6_bitcell

# columns
set x_vss 0.40
set x_q 0.95
set x_n 2.00
set n_half [expr {max($n_l, $tn_l) / 2.0 + 0.29}]
set x_vgnd [expr {$x_n + $n_l / 2.0 + 0.145}]
set x_bl [expr {$x_vgnd + 0.445}]
set x_vvdd [expr {$x_bl + 0.44}]
set x_well [expr {$x_n + $n_half + 0.34}]
set x_p [expr {max($x_well + 0.18 + max($p_l, $tp_l) / 2.0 + 0.29, $x_vvdd + 0.57)}]
set p_half [expr {max($p_l, $tp_l) / 2.0 + 0.29}]
set x_vnwp [expr {$x_p + $p_half + 0.51}]
set cell_width [expr {$x_vnwp + 0.20 + 0.18 + 0.52}]
set x_mid [expr {$x_well - 0.20}]

# access row
set y_access 0.65
set tall [expr {max($tn_w, $tp_w)}]
set tn_y [expr {$y_access + $tn_w / 2.0}]
set tp_y [expr {$y_access + $tp_w / 2.0}]
set tn [device $tn_model $tn_w $tn_l 1 bottom $x_n $tn_y]
set tp [device $tp_model $tp_w $tp_l 1 bottom $x_p $tp_y]
lassign [sd_columns $tn 1] tn_s tn_d
lassign [sd_columns $tp 1] tp_d tp_s
set y_bl [expr {$y_access + $tall + 0.215}]
set y_q [expr {$y_bl + 0.43}]

# half cells
set y_b [expr {$y_q + 0.115 + 0.15}]
set nb_y [expr {$y_b + $n_w / 2.0}]
set pb_y [expr {$y_b + $p_w / 2.0}]
set nb [device $n_model $n_w $n_l 1 top $x_n $nb_y]
set pb [device $p_model $p_w $p_l 1 top $x_p $pb_y]
lassign [sd_columns $nb 1] n_d n_s
lassign [sd_columns $pb 1] p_s p_d
set nb_gate [gate_contacts $nb]
set pb_gate [gate_contacts $pb]
set y_qb [expr {max($y_b + max($n_w, $p_w) + 0.265, [lindex $pb_gate 1])}]
set y_a [expr {max([lindex $pb_gate 3] + 0.34 + 0.13, $y_qb + 0.26)}]
set na_y [expr {$y_a + $n_w / 2.0}]
set pa_y [expr {$y_a + $p_w / 2.0}]
set na [device $n_model $n_w $n_l 1 top $x_n $na_y]
set pa [device $p_model $p_w $p_l 1 top $x_p $pa_y]
set na_gate [gate_contacts $na]
set pa_gate [gate_contacts $pa]
set cell_height [grid [expr {[lindex $pa_gate 3] + 0.20}]]

# wl and wlb
set tn_gate [gate_contacts $tn]
set tp_gate [gate_contacts $tp]
set y_wl [expr {([lindex $tn_gate 1] + [lindex $tn_gate 3]) / 2.0}]
set y_tpg [expr {([lindex $tp_gate 1] + [lindex $tp_gate 3]) / 2.0}]
set y_wlb [expr {$y_wl + 0.67}]
rect locali [expr {[lindex $tn_gate 0] - 0.08}] [lindex $tn_gate 1] [expr {[lindex $tn_gate 2] + 0.08}] [lindex $tn_gate 3]
rect locali [expr {[lindex $tp_gate 0] - 0.08}] [lindex $tp_gate 1] [expr {[lindex $tp_gate 2] + 0.08}] [lindex $tp_gate 3]
li_to_m3 [expr {$x_n - 0.25}] $y_wl
mcon $x_p $y_tpg
via1 $x_p $y_tpg
vwire metal2 $x_p $y_tpg $y_wlb 0.26
via2 $x_p $y_wlb
hwire metal3 $y_wl 0 $cell_width 0.34
hwire metal3 $y_wlb 0 $cell_width 0.34

# source and drain strips of one half cell, its drains up to the output bar at y_out
proc half_cell_strips {y_n y_p y_out} {
    global n_d n_s n_w p_s p_d p_w x_vvdd
    sd_strip $n_d $y_n $n_w $y_out $y_n
    sd_strip $n_s $y_n $n_w $y_n $y_n
    sd_strip $p_s $y_p $p_w $y_p $y_p
    sd_strip $p_d $y_p $p_w $y_out $y_p
    via1 $n_s $y_n
    hwire metal1 $y_p [expr {$x_vvdd - 0.16}] $p_s 0.32
    via1 $x_vvdd $y_p
}

# access source and drain: bl bar in the middle, q up the outer sides
sd_strip $tn_s $tn_y $tn_w $tn_y [expr {$y_q + 0.115}]
sd_strip $tn_d $tn_y $tn_w $tn_y [expr {$y_bl + 0.115}]
sd_strip $tp_d $tp_y $tp_w $tp_y [expr {$y_bl + 0.115}]
sd_strip $tp_s $tp_y $tp_w $tp_y [expr {$y_q + 0.115}]
hwire metal1 $y_bl [expr {$tn_d - 0.115}] [expr {$tp_d + 0.115}] 0.23
via1 $x_bl $y_bl

# q bar under half cell b
hwire metal1 $y_q [expr {$x_q - 0.16}] [expr {$tp_s + 0.115}] 0.23
via1 $x_q $y_q
hwire metal1 $y_q [expr {$x_q - 0.16}] [expr {$n_d + 0.115}] 0.32

# half cell b
half_cell_strips $nb_y $pb_y $y_q

# qb: gate li of b up the middle to the drain bar of a
set nb_gy [expr {([lindex $nb_gate 1] + [lindex $nb_gate 3]) / 2.0}]
set pb_gy [expr {([lindex $pb_gate 1] + [lindex $pb_gate 3]) / 2.0}]
hwire locali $nb_gy [expr {[lindex $nb_gate 0] - 0.08}] [expr {$x_mid + 0.085}] 0.17
vwire locali $x_mid [expr {$nb_gy - 0.085}] [expr {max($y_qb, $pb_gy) + 0.085}] 0.17
hwire locali $pb_gy [expr {$x_mid - 0.085}] [expr {[lindex $pb_gate 2] + 0.08}] 0.17
mcon $x_mid $y_qb
hwire metal1 $y_qb [expr {$n_d - 0.115}] [expr {$p_d + 0.115}] 0.23

# half cell a
half_cell_strips $na_y $pa_y $y_qb

# q: gate li of a out to the q riser
set na_gy [expr {([lindex $na_gate 1] + [lindex $na_gate 3]) / 2.0}]
set pa_gy [expr {([lindex $pa_gate 1] + [lindex $pa_gate 3]) / 2.0}]
hwire locali $na_gy [expr {$x_q - 0.085}] [expr {$x_mid + 0.085}] 0.17
vwire locali $x_mid [expr {$na_gy - 0.085}] [expr {$pa_gy + 0.085}] 0.17
hwire locali $pa_gy [expr {$x_mid - 0.085}] [expr {[lindex $pa_gate 2] + 0.08}] 0.17
mcon $x_q $na_gy
via1 $x_q $na_gy
vwire metal2 $x_q $y_q $na_gy 0.20

# taps
set y_tap [expr {$y_b + 0.40}]
square psd $x_vss $y_tap 0.42
square psc $x_vss $y_tap 0.17
rect locali [expr {$x_vss - 0.085}] [expr {$y_tap - 0.165}] [expr {$x_vss + 0.085}] [expr {$y_tap + 0.165}]
mcon $x_vss $y_tap
via1 $x_vss $y_tap
square nsd $x_vnwp $y_tap 0.42
square nsc $x_vnwp $y_tap 0.17
rect locali [expr {$x_vnwp - 0.085}] [expr {$y_tap - 0.165}] [expr {$x_vnwp + 0.085}] [expr {$y_tap + 0.165}]
mcon $x_vnwp $y_tap
via1 $x_vnwp $y_tap
rect nwell $x_well 0 [expr {$x_vnwp + 0.40}] $cell_height

# lines along the column
vwire metal2 $x_vss 0 $cell_height 0.30
vwire metal2 $n_s 0 $cell_height 0.20
vwire metal2 $x_bl 0 $cell_height 0.20
vwire metal2 $x_vvdd 0 $cell_height 0.20
vwire metal2 $x_vnwp 0 $cell_height 0.30

# ports
label_port bl metal2 $x_bl [expr {$cell_height / 2.0}]
label_port wl metal3 [expr {$cell_width / 2.0}] $y_wl
label_port wlb metal3 [expr {$cell_width / 2.0}] $y_wlb
label_port vvdd metal2 $x_vvdd [expr {$cell_height / 2.0}]
label_port vgnd metal2 $n_s [expr {$cell_height / 2.0}]
label_port vnwp metal2 $x_vnwp [expr {$cell_height / 2.0}]
label_port vss metal2 $x_vss [expr {$cell_height / 2.0}]

# abutment box
box 0um 0um [grid $cell_width]um [grid $cell_height]um
property FIXED_BBOX [box values]
