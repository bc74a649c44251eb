# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/haisram6_column.tcl
# writes haisram6_column, haisram6_bitcell, haisram6_rails and the kit devices as .mag, and haisram6_column.gds,
# into $LAYOUT_OUT (default build/layout)

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(LAYOUT_OUT)]} {set out [file normalize $env(LAYOUT_OUT)]} else {set out $root/build/layout}
file mkdir $out
source $root/layout/draw.tcl

# device sizes from the schematics
set sizes [dict create]
foreach name {haisram6_bitcell haisram6_rails} {
    set sizes [dict merge $sizes [read_sizes $root/cells/$name.spice]]
}

units microns
snap internal
drc off

source $root/layout/bitcell.tcl
source $root/layout/rails.tcl
source $root/layout/column.tcl

# magic writes new cells into the working folder
cd $out
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__* $cell] || [string match haisram6_* $cell]} {
        load $cell
        save $cell
    }
}
load haisram6_column
gds write haisram6_column.gds

drc on
drc style drc(full)
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "haisram6_column: $errors magic drc errors"
quit -noprompt
