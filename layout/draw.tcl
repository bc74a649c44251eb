# drawing helpers, all coordinates in um

# instance -> {model w l nf}, keyed subckt/instance, w the total over the fingers
proc read_sizes {path} {
    set sizes [dict create]
    set subckt ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
        } elseif {[string match x* $first] && $subckt ne ""} {
            set w ""
            set l ""
            set nf 1
            set model ""
            foreach word $words {
                if {[regexp {^w=(.*)$} $word -> value]} {set w $value}
                if {[regexp {^l=(.*)$} $word -> value]} {set l $value}
                if {[regexp {^nf=(.*)$} $word -> value]} {set nf $value}
                if {[string match sky130_fd_pr__* $word]} {set model $word}
            }
            if {$model ne ""} {dict set sizes $subckt/$first [list $model $w $l $nf]}
        }
    }
    close $file
    return $sizes
}

proc size_of {key} {
    global sizes
    if {![dict exists $sizes $key]} {error "no device $key in the schematics"}
    return [dict get $sizes $key]
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# a rectangle of width w centred on x from y1 to y2, or on y from x1 to x2
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contact stacks, each with the metal around it for the one-sided enclosures
proc mcon {x y} {
    square mcon $x $y 0.17
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
proc via1 {x y} {
    square via1 $x $y 0.26
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
}
proc via2 {x y} {
    square via2 $x $y 0.28
    square metal2 $x $y 0.37
    square metal3 $x $y 0.34
}
proc li_to_m3 {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc start_cell {name} {
    global editing
    set editing $name
    load $name -silent
}

# a kit device with no metal of its own, placed with its diffusion centred on x y
# returns {cell x y} of the placed origin
proc device {model w l nf gate x y} {
    set top [expr {$gate eq "top"}]
    set bottom [expr {$gate ne "top"}]
    # the generator reads box values back as internal units
    units internal
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1 guard 0 \
        topc $top botc $bottom full_metal 0 viasrc 0 viadrn 0 viagate 0]
    units microns
    lassign [measure [list $cell 0 0] {ndiff pdiff}] x1 y1 x2 y2
    set ox [grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set oy [grid [expr {$y - ($y1 + $y2) / 2.0}]]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0
    return [list $cell $ox $oy]
}

# bounding box of one layer of a placed device
proc measure {placed layers} {
    global editing
    lassign $placed cell x y
    load $cell
    set found {0 0 0 0}
    foreach layer $layers {
        select top cell
        select clear
        select area $layer
        set box [select bbox]
        if {[lindex $box 2] - [lindex $box 0] > 0.01} {set found $box}
    }
    select clear
    if {[info exists editing]} {load $editing}
    lassign $found x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc gate_contacts {placed} {
    return [measure $placed polycont]
}

# x of each source/drain contact column, left to right
proc sd_columns {placed nf} {
    lassign [measure $placed {ndiffc pdiffc}] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x1 + 0.085 + $i * $pitch}]
    }
    return $columns
}

# source/drain contact column with mcons and a metal1 strip from y1 to y2
proc sd_strip {x yc w y1 y2} {
    set count [expr {max(1, int(($w - 0.12 - 0.17) / 0.36) + 1)}]
    set span [expr {($count - 1) * 0.36}]
    for {set i 0} {$i < $count} {incr i} {
        square mcon $x [expr {$yc - $span / 2.0 + $i * 0.36}] 0.17
    }
    set low [expr {min($y1, $yc - $span / 2.0 - 0.145)}]
    set high [expr {max($y2, $yc + $span / 2.0 + 0.145)}]
    vwire metal1 $x $low $high 0.23
}

# the label needs a shape of the labelling cell under it
proc label_port {name layer x y} {
    square $layer $x $y [expr {$layer eq "metal3" ? 0.34 : 0.20}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}
