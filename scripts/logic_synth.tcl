yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/gates

# READ
read_liberty -lib $liberty
read_slang --top ammdiodethermal_logic --keep-hierarchy \
  rtl/sar_ctrl.sv rtl/power_ctl.sv rtl/ammdiodethermal_logic.sv
hierarchy -check -top ammdiodethermal_logic

# The slang front end names each elaborated module after its instance path.
# The two rail domains keep their own modules under plain names, and the
# gate converter powers them from that.
foreach {module elaborated} {sar_ctrl sar power_ctl power} {
  set elaborated "$module\$ammdiodethermal_logic.$elaborated"
  yosys rename $elaborated $module
  chtype -map $elaborated $module ammdiodethermal_logic
}
setattr -mod -set keep_hierarchy 1 sar_ctrl power_ctl

# SYNTHESIS
synth -top ammdiodethermal_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
opt_clean -purge

# TIES AND PORT BUFFERS
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean

# NAMES AND REPORTS
yosys rename -enumerate
check -assert
tee -o $out_dir/stat.txt stat -liberty $liberty
write_json $out_dir/ammdiodethermal_logic.json
write_verilog -noattr $out_dir/ammdiodethermal_logic.v
