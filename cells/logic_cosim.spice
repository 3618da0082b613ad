.include ../build/cosim/sky130_fd_sc_hd_cells.spice

.subckt ammdiodethermal_logic VDD vddd_g VSS clk pd q pre_a run_a pre_b run_b share dac_rst step_on
+ plate_on9 plate_on8 plate_on7 plate_on6 plate_on5 plate_on4 plate_on3 plate_on2 plate_on1 plate_on0 cmp_en cmp_latch
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range valid

* INPUT BRIDGES
abridge_in [%vd(clk VSS) %vd(pd VSS) %vd(q VSS)] [d_clk d_pd d_q] logic_in_bridge
.model logic_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* VERILATED LOGIC
* The bench defines logic_cosim_model on build/cosim/logic_cosim.so. Both lists
* follow the library's in and out vectors, MSB first, and make cosim checks that.
acosim [d_clk d_pd d_q]
+ [d_pre_a d_run_a d_pre_b d_run_b d_share d_dac_rst d_step_on
+ d_plate_on9 d_plate_on8 d_plate_on7 d_plate_on6 d_plate_on5 d_plate_on4 d_plate_on3 d_plate_on2 d_plate_on1 d_plate_on0 d_cmp_en d_cmp_latch
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_range d_valid]
+ logic_cosim_model

* OUTPUT BRIDGES
* The bridge drives the host pins directly. The conversion benches only read
* them, and the output stage on VDD is kept in the gate view.
abridge_out
+ [d_pre_a d_run_a d_pre_b d_run_b d_share d_dac_rst d_step_on
+ d_plate_on9 d_plate_on8 d_plate_on7 d_plate_on6 d_plate_on5 d_plate_on4 d_plate_on3 d_plate_on2 d_plate_on1 d_plate_on0 d_cmp_en d_cmp_latch
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_range d_valid]
+ [a_pre_a a_run_a a_pre_b a_run_b a_share a_dac_rst a_step_on
+ a_plate_on9 a_plate_on8 a_plate_on7 a_plate_on6 a_plate_on5 a_plate_on4 a_plate_on3 a_plate_on2 a_plate_on1 a_plate_on0 a_cmp_en a_cmp_latch
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range valid]
+ logic_out_bridge
.model logic_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* OUTPUT STAGE ON THE GATED RAIL
* These kit buffers stand for the flops that drive the analog controls in the
* synthesised logic, so the analog side sees real edges and vddd_g carries the
* drivers' current.
xout_pre_a     a_pre_a     VSS VSS vddd_g vddd_g pre_a     sky130_fd_sc_hd__buf_1
xout_run_a     a_run_a     VSS VSS vddd_g vddd_g run_a     sky130_fd_sc_hd__buf_1
xout_pre_b     a_pre_b     VSS VSS vddd_g vddd_g pre_b     sky130_fd_sc_hd__buf_1
xout_run_b     a_run_b     VSS VSS vddd_g vddd_g run_b     sky130_fd_sc_hd__buf_1
xout_share     a_share     VSS VSS vddd_g vddd_g share     sky130_fd_sc_hd__buf_1
xout_dac_rst   a_dac_rst   VSS VSS vddd_g vddd_g dac_rst   sky130_fd_sc_hd__buf_1
xout_step_on   a_step_on      VSS VSS vddd_g vddd_g step_on      sky130_fd_sc_hd__buf_1
xout_plate_on9  a_plate_on9    VSS VSS vddd_g vddd_g plate_on9    sky130_fd_sc_hd__buf_1
xout_plate_on8  a_plate_on8    VSS VSS vddd_g vddd_g plate_on8    sky130_fd_sc_hd__buf_1
xout_plate_on7  a_plate_on7    VSS VSS vddd_g vddd_g plate_on7    sky130_fd_sc_hd__buf_1
xout_plate_on6  a_plate_on6    VSS VSS vddd_g vddd_g plate_on6    sky130_fd_sc_hd__buf_1
xout_plate_on5  a_plate_on5    VSS VSS vddd_g vddd_g plate_on5    sky130_fd_sc_hd__buf_1
xout_plate_on4  a_plate_on4    VSS VSS vddd_g vddd_g plate_on4    sky130_fd_sc_hd__buf_1
xout_plate_on3  a_plate_on3    VSS VSS vddd_g vddd_g plate_on3    sky130_fd_sc_hd__buf_1
xout_plate_on2  a_plate_on2    VSS VSS vddd_g vddd_g plate_on2    sky130_fd_sc_hd__buf_1
xout_plate_on1  a_plate_on1    VSS VSS vddd_g vddd_g plate_on1    sky130_fd_sc_hd__buf_1
xout_plate_on0  a_plate_on0    VSS VSS vddd_g vddd_g plate_on0    sky130_fd_sc_hd__buf_1
xout_cmp_en    a_cmp_en    VSS VSS vddd_g vddd_g cmp_en    sky130_fd_sc_hd__buf_1
xout_cmp_latch a_cmp_latch VSS VSS vddd_g vddd_g cmp_latch sky130_fd_sc_hd__buf_1

.ends ammdiodethermal_logic
