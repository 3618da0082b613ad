.include ../build/cosim/sky130_fd_sc_hd_cells.spice

.subckt ammdiodethermal_logic VDD vddd_g VSS clk pd q pre_a run_a pre_b run_b share dac_rst off_hi
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 cmp_en cmp_latch
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range valid

* INPUT BRIDGES
abridge_in [%vd(clk VSS) %vd(pd VSS) %vd(q VSS)] [d_clk d_pd d_q] logic_in_bridge
.model logic_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* VERILATED LOGIC
* The bench defines logic_cosim_model on build/cosim/logic_cosim.so. Both lists
* follow the library's in and out vectors, MSB first, and make cosim checks that.
acosim [d_clk d_pd d_q]
+ [d_pre_a d_run_a d_pre_b d_run_b d_share d_dac_rst d_off_hi
+ d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_cmp_en d_cmp_latch
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_range d_valid]
+ logic_cosim_model

* OUTPUT BRIDGES
abridge_out
+ [d_pre_a d_run_a d_pre_b d_run_b d_share d_dac_rst d_off_hi
+ d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_cmp_en d_cmp_latch
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_range d_valid]
+ [a_pre_a a_run_a a_pre_b a_run_b a_share a_dac_rst a_off_hi
+ a_sel9 a_sel8 a_sel7 a_sel6 a_sel5 a_sel4 a_sel3 a_sel2 a_sel1 a_sel0 a_cmp_en a_cmp_latch
+ a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_range a_valid]
+ logic_out_bridge
.model logic_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* OUTPUT STAGE ON THE GATED RAIL
* These kit buffers stand for the output stage of the synthesised logic, so the
* analog side sees real edges and vddd_g carries the drivers' current.
xout_pre_a     a_pre_a     VSS VSS vddd_g vddd_g pre_a     sky130_fd_sc_hd__buf_2
xout_run_a     a_run_a     VSS VSS vddd_g vddd_g run_a     sky130_fd_sc_hd__buf_2
xout_pre_b     a_pre_b     VSS VSS vddd_g vddd_g pre_b     sky130_fd_sc_hd__buf_2
xout_run_b     a_run_b     VSS VSS vddd_g vddd_g run_b     sky130_fd_sc_hd__buf_2
xout_share     a_share     VSS VSS vddd_g vddd_g share     sky130_fd_sc_hd__buf_2
xout_dac_rst   a_dac_rst   VSS VSS vddd_g vddd_g dac_rst   sky130_fd_sc_hd__buf_2
xout_off_hi    a_off_hi    VSS VSS vddd_g vddd_g off_hi    sky130_fd_sc_hd__buf_2
xout_sel9      a_sel9      VSS VSS vddd_g vddd_g sel9      sky130_fd_sc_hd__buf_2
xout_sel8      a_sel8      VSS VSS vddd_g vddd_g sel8      sky130_fd_sc_hd__buf_2
xout_sel7      a_sel7      VSS VSS vddd_g vddd_g sel7      sky130_fd_sc_hd__buf_2
xout_sel6      a_sel6      VSS VSS vddd_g vddd_g sel6      sky130_fd_sc_hd__buf_2
xout_sel5      a_sel5      VSS VSS vddd_g vddd_g sel5      sky130_fd_sc_hd__buf_2
xout_sel4      a_sel4      VSS VSS vddd_g vddd_g sel4      sky130_fd_sc_hd__buf_2
xout_sel3      a_sel3      VSS VSS vddd_g vddd_g sel3      sky130_fd_sc_hd__buf_2
xout_sel2      a_sel2      VSS VSS vddd_g vddd_g sel2      sky130_fd_sc_hd__buf_2
xout_sel1      a_sel1      VSS VSS vddd_g vddd_g sel1      sky130_fd_sc_hd__buf_2
xout_sel0      a_sel0      VSS VSS vddd_g vddd_g sel0      sky130_fd_sc_hd__buf_2
xout_cmp_en    a_cmp_en    VSS VSS vddd_g vddd_g cmp_en    sky130_fd_sc_hd__buf_2
xout_cmp_latch a_cmp_latch VSS VSS vddd_g vddd_g cmp_latch sky130_fd_sc_hd__buf_2

* OUTPUT STAGE ON VDD
xout_code9     a_code9     VSS VSS VDD VDD code9     sky130_fd_sc_hd__buf_2
xout_code8     a_code8     VSS VSS VDD VDD code8     sky130_fd_sc_hd__buf_2
xout_code7     a_code7     VSS VSS VDD VDD code7     sky130_fd_sc_hd__buf_2
xout_code6     a_code6     VSS VSS VDD VDD code6     sky130_fd_sc_hd__buf_2
xout_code5     a_code5     VSS VSS VDD VDD code5     sky130_fd_sc_hd__buf_2
xout_code4     a_code4     VSS VSS VDD VDD code4     sky130_fd_sc_hd__buf_2
xout_code3     a_code3     VSS VSS VDD VDD code3     sky130_fd_sc_hd__buf_2
xout_code2     a_code2     VSS VSS VDD VDD code2     sky130_fd_sc_hd__buf_2
xout_code1     a_code1     VSS VSS VDD VDD code1     sky130_fd_sc_hd__buf_2
xout_code0     a_code0     VSS VSS VDD VDD code0     sky130_fd_sc_hd__buf_2
xout_range     a_range     VSS VSS VDD VDD range     sky130_fd_sc_hd__buf_2
xout_valid     a_valid     VSS VSS VDD VDD valid     sky130_fd_sc_hd__buf_2
.ends ammdiodethermal_logic
