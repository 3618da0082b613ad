.subckt ammdiodethermal VDD VSS clk pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range valid
* The logic view (ammdiodethermal_logic) is included by the testbench: the
* co-simulated RTL or the synthesised kit cells.

* POWER
xheader VDD VSS vdda_g vddd_g pd header
cwire_vdda vdda_g VSS 200f $ wire estimate, analog rail across the macro
cwire_vddd vddd_g VSS 100f $ wire estimate

* LOGIC
xlogic VDD vddd_g VSS clk pd q pre_a run_a pre_b run_b share dac_rst step_on
+ plate_on9 plate_on8 plate_on7 plate_on6 plate_on5 plate_on4 plate_on3 plate_on2 plate_on1 plate_on0 cmp_en cmp_latch
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range valid ammdiodethermal_logic

* SENSING CORES
xpair vdda_g VSS pre_a run_a pre_b run_b cap_a cap_b sense_pair
cwire_cap_a cap_a VSS 40f $ wire estimate, pair to share switch and comparator
cwire_cap_b cap_b VSS 40f $ wire estimate, pair to comparator

* CHARGE SHARING
xshare vdda_g VSS cap_a dac_top share tgate
xdac vdda_g VSS dac_top plate_on9 plate_on8 plate_on7 plate_on6 plate_on5 plate_on4 plate_on3 plate_on2 plate_on1 plate_on0 step_on dac_rst cdac

* COMPARATOR
xcmp vdda_g VSS cap_a cap_b cmp_en cmp_latch q comparator
.ends ammdiodethermal
