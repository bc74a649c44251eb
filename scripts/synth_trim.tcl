set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/haisram6_trim.v
if {[info exists ::env(TRIM_NETLIST)]} {
    set output $::env(TRIM_NETLIST)
}
set registers {haisram6_trim_register haisram6_trim_register2 haisram6_trim_register3
    haisram6_trim_register_strong haisram6_trim_register3_strong}

yosys read_liberty -lib $liberty

# registers stay cells until the logic is mapped, then become nand gates
set blackboxed {}
foreach register $registers {
    lappend blackboxed --blackboxed-module $register
}
yosys read_slang {*}$blackboxed rtl/haisram6_trim.sv
yosys hierarchy -check -top haisram6_trim
yosys proc
yosys setattr -set keep 1 t:haisram6_trim_register*
yosys synth -top haisram6_trim -flatten

# the kit pmos is hvt and weak at 0.55 v, so the logic between registers is one nand or inverter.
# start_n, the one inverter, drives about 30 register inputs, so it is an inv_4. abc fails on a
# library without a buffer, so buf_1 stays in it and the check below keeps it out.
set excluded {*_0 *_8 *_12 *_16 *lpflow* *probe* *clk* *buf_2 *buf_4 *buf_6 *bufbuf* *bufinv* *dly* *inv_1 *inv_2 *nand2b* *nand3b* *nand4b* *nor* sky130_fd_sc_hd__and* sky130_fd_sc_hd__or*
    *a2* *a3* *a4* *o2* *o3* *o4* *xor* *xnor* *mux* *maj3* *fa_* *fah* *ha_* *sdf* *edf* *df* *dl* *einv* *ebuf*}
set dont_use {}
foreach pattern $excluded {
    lappend dont_use -dont_use $pattern
}
yosys abc -liberty $liberty {*}$dont_use
yosys select -assert-none t:* t:haisram6_trim_register* %d t:sky130_fd_sc_hd__nand?_1 %d t:sky130_fd_sc_hd__inv_* %d

yosys techmap -map scripts/trim_register_map.v t:haisram6_trim_register*
yosys opt_clean
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
