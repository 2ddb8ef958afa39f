# Encoder synthesis
if {![info exists ::env(PDK_ROOT)]} {
  error "synth.tcl: PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
  error "synth.tcl: $liberty not found"
}
set out build/encoder
file mkdir $out

# Elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/rtc_encoder.sv --top rtc_encoder
yosys hierarchy -check -top rtc_encoder
yosys synth -top rtc_encoder -flatten

# Map to the kit
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Buffer ports that share a net, because a SPICE subcircuit cannot alias two ports
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

# Report and make sure only kit cells are left
yosys check -assert
yosys stat -liberty $liberty
yosys select -assert-none {t:$*}
yosys select -assert-none {t:* t:sky130_fd_sc_hd__* %d}

# Write
yosys rename -enumerate -pattern cell_% t:*
yosys hierarchy -top rtc_encoder -purge_lib
yosys write_json $out/rtc_encoder.json
yosys write_verilog -noattr $out/rtc_encoder.v
