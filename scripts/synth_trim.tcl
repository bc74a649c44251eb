set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/haisram6_trim.v
if {[info exists ::env(TRIM_NETLIST)]} {
    set output $::env(TRIM_NETLIST)
}

yosys read_liberty -lib $liberty
yosys read_slang rtl/haisram6_trim.sv
yosys hierarchy -check -top haisram6_trim
yosys proc
yosys opt_clean

# keep one flop per output bit, so no two ports of the subcircuit share a net
yosys setattr -set keep 1 {t:$dff}

yosys synth -top haisram6_trim -flatten

# plain dfxtp only, with enables and clears folded into the d logic
yosys dfflegalize -cell {$_DFF_P_} 01
yosys dfflibmap -liberty $liberty

# the kit pmos is hvt and weak at 0.55 v, so cells with three or more pmos in series are not used,
# nor weak _0 sizes, lpflow cells or adders
set excluded {*_0 *lpflow* *probe* *nor3* *nor4* *or3* *or4* *a211* *a2111* *a221* *a222* *a311*
    *o31* *o32* *o41* *o311* *o2111* *a2bb2* *o2bb2* *maj3* *fa_* *fah* *ha_* *sdf* *edf*}
set dont_use {}
foreach pattern $excluded {
    lappend dont_use -dont_use $pattern
}
yosys abc -D 1000 -liberty $liberty {*}$dont_use
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
