# Synthesis of vm_ctrl onto sky130_fd_sc_hd (yosys -c)

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/ctrl

set sources {
    rtl/vm_clock_gate.sv
    rtl/vm_code_hold.sv
    rtl/vm_decoder.sv
    rtl/vm_ctrl.sv
}

# Cells that abc must not pick
set dont_use {
    *lpflow* *probe* *clkdlybuf* *clkinv* *clkbuf* *dlygate* *dlymetal*
    *buf_16 *inv_16 *_12 *_16
}

# Read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang --keep-hierarchy --top vm_ctrl {*}$sources
yosys hierarchy -check -top vm_ctrl

# Generic synthesis
yosys synth -top vm_ctrl

# Map to kit cells
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge

# The hold gates are mapped on their own, and flattened only afterwards
yosys setattr -mod -unset keep_hierarchy
yosys flatten
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys check -assert
yosys tee -o $output/vm_ctrl_synth_stat.txt stat -liberty $liberty

yosys write_verilog -noattr -noexpr -nohex -nodec $output/vm_ctrl_synth.v
