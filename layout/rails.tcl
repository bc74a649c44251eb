# haisram6_rails: one device a row, above the array, on the column's pitch
# m2 tracks run along the column, gates come up to m3 lines across it, m4 joins the m3 lines of one control

set track [dict create vss $x_vss vdd 0.95 hgate 1.40 fgate 1.85 vgnd $x_vgnd hmid $x_bl fmid $x_bl \
    vvdd $x_vvdd vnwp $x_vnwp]
set joins [dict create hldb 0.70 hld 1.60 wrpb 2.50 wrp 3.40 ftb 2.50]
set controls {wrp wrpb hld hldb ftb}
set x_gate 4.20
set x_device 1.05
set device_width 2.90

# name terminals {drain gate source} well
# xfhold sits below xpfoot, whose tap keeps the top of xfhold's long fingers within 15 um of an n-tap (LU.3)
set rows {
    xhead  {vvdd hgate vdd}  vnwp
    xhup   {hgate wrpb vdd}  vnwp
    xhdio  {hgate hldb vvdd} vnwp
    xfup1  {fgate wrp fmid}  vnwp
    xfup2  {fmid hld vdd}    vnwp
    xhdn1  {hgate wrpb hmid} vss
    xhdn2  {hmid hldb vss}   vss
    xfdn   {fgate wrp vss}   vss
    xfoot  {vgnd fgate vss}  vss
    xfdio  {fgate hld vgnd}  vss
    xnhead {vdd hldb vvdd}   vss
    xhhold {vdd hld vvdd}    vss
    xfload {vdd vgnd vgnd}   vss
    xfhold {vss hldb vgnd}   vgnd
    xpfoot {vss ftb vgnd}    vgnd
}

start_cell haisram6_rails

proc bar_to {net y x1 x2} {
    global track mids
    if {$net in {hmid fmid}} {dict lappend mids $net $y}
    set x_track [dict get $track $net]
    hwire metal1 $y [expr {min($x1, $x_track - 0.16)}] [expr {max($x2, $x_track + 0.16)}] 0.32
    via1 $x_track $y
}

proc tap {type x y} {
    square [expr {$type eq "p" ? "psd" : "nsd"}] $x $y 0.42
    square [expr {$type eq "p" ? "psc" : "nsc"}] $x $y 0.17
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}

set y 0.0
set well_spans [dict create]
set m3_lines [dict create]
set mids [dict create]
set previous ""
foreach {name terminals well} $rows {
    lassign [size_of haisram6_rails/$name] model w l nf
    lassign $terminals drain gate source
    set pitch [expr {$l + 0.30}]
    set most [expr {int(($device_width - 0.29) / $pitch)}]

    # fingers as in the schematic where it gives them, else as many as the row holds
    if {$nf > $most} {error "$name: $nf fingers do not fit the column's pitch"}
    if {$nf == 1 && $w > 4.0} {set nf $most}
    set finger [grid [expr {$w / $nf}]]
    set alternate [expr {$nf > 1 && $l < 0.26}]

    # a well change needs the 1.27 um well spacing
    if {$previous ne "" && $previous ne $well && ($previous eq "vgnd" || $well eq "vgnd")} {
        set y [expr {$y + 1.10}]
    }
    set y_source $y
    set y_diff [expr {$y + 0.30}]
    set y_centre [expr {$y_diff + $finger / 2.0}]
    set x_centre [expr {$x_device + $device_width / 2.0}]
    set cell [device $model $finger $l $nf top $x_centre $y_centre]
    set contacts [gate_contacts $cell]
    lassign $contacts gate_x1 gate_y1 gate_x2 gate_y2
    set y_gate [expr {$gate_y2 - 0.085}]
    set y_gate_low [expr {$gate_y1 + 0.085}]
    set y_drain [expr {$y_gate + 0.46}]

    # source and drain strips, alternate ones up and down
    set columns [sd_columns $cell $nf]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [lindex $columns $i]
        if {$i % 2 == 0} {
            sd_strip $x $y_centre $finger $y_centre $y_drain
        } else {
            sd_strip $x $y_centre $finger $y_source $y_centre
        }
    }
    set x_first [lindex $columns 0]
    set x_last [lindex $columns end]
    bar_to $drain $y_drain [expr {$x_first - 0.115}] [expr {$x_last + 0.115}]
    bar_to $source $y_source [expr {$x_first - 0.115}] [expr {$x_last + 0.115}]

    # gate li along the top, and along the bottom where the kit alternates the contacts
    set x_poly [expr {$gate_x1 - 0.08}]
    hwire locali $y_gate $x_poly [expr {$x_gate + 0.085}] 0.17
    if {$alternate} {
        hwire locali $y_gate_low $x_poly [expr {$x_last + 0.40}] 0.17
        vwire locali [expr {$x_last + 0.40}] [expr {$y_gate_low - 0.085}] [expr {$y_gate + 0.085}] 0.17
    }
    li_to_m3 $x_gate $y_gate
    if {$gate in $controls} {
        hwire metal3 $y_gate 0 $cell_width 0.34
        dict lappend m3_lines $gate $y_gate
    } else {
        set x_track [dict get $track $gate]
        hwire metal3 $y_gate $x_track $x_gate 0.34
        via2 $x_track $y_gate
    }

    # taps in the gate band, or beside the source bar in the vgnd well
    switch $well {
        vss  {tap p $x_vss $y_gate; via1 $x_vss $y_gate}
        vnwp {tap n $x_vnwp $y_gate; via1 $x_vnwp $y_gate}
        vgnd {tap n 0.55 $y_source; hwire metal1 $y_source 0.55 $x_first 0.32}
    }
    dict lappend well_spans $well [list [expr {$y_source - 0.45}] [expr {$y_drain + 0.45}]]

    set y [expr {$y_drain + 0.76}]
    set previous $well
}
set y_vdd [expr {$y_drain + 0.40}]
set rails_height [grid [expr {$y_vdd + 0.35}]]

# wells: vnwp full width so the columns' wells merge, vgnd kept 1.3 um from the next column's
foreach {well spans} $well_spans {
    set low [lindex $spans 0 0]
    set high [lindex $spans end 1]
    if {$well eq "vnwp"} {rect nwell 0 [expr {min($low, 0.0)}] $cell_width $high}
    if {$well eq "vgnd"} {rect nwell 0.15 $low 4.45 $high}
}

# tracks, the mid ones only between their two devices
dict for {net x} $track {
    if {$net in {hmid fmid}} continue
    vwire metal2 $x 0 $rails_height [expr {$net in {vss vnwp} ? 0.30 : 0.20}]
}
dict for {net ys} $mids {
    vwire metal2 [dict get $track $net] [lindex $ys 0] [lindex $ys end] 0.20
}

# control lines joined on m4
dict for {net lines} $m3_lines {
    set x [dict get $joins $net]
    if {[llength $lines] > 1} {
        vwire metal4 $x [lindex $lines 0] [lindex $lines end] 0.30
        foreach line $lines {
            square via3 $x $line 0.32
            square metal4 $x $line 0.34
        }
    }
    label_port $net metal3 [expr {$cell_width / 2.0}] [lindex $lines 0]
}

# vdd line across the top
hwire metal3 $y_vdd 0 $cell_width 0.34
via2 [dict get $track vdd] $y_vdd
label_port vdd metal3 [expr {$cell_width / 2.0}] $y_vdd

label_port vvdd metal2 $x_vvdd 0.10
label_port vgnd metal2 $x_vgnd 0.10
label_port vnwp metal2 $x_vnwp 0.10
label_port vss metal2 $x_vss 0.10

box 0um 0um [grid $cell_width]um [grid $rails_height]um
property FIXED_BBOX [box values]
