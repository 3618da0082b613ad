.subckt cdac vdda_g vss top sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 off_hi rst
* Every capacitor is the 1.1 um unit of the sensing cores, so the code keeps its
* ratio to C_A over the cap corners. The unselected groups float on dac_top, and
* their switches scale with the bit weight so that the floating parasitic is a
* near-constant share of each group and stays a gain error.

* BINARY GROUPS
xc9 top bot9 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=256 mult=256 $ 512 LSB
xc8 top bot8 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=128 mult=128
xc7 top bot7 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=64 mult=64
xc6 top bot6 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=32 mult=32
xc5 top bot5 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16 mult=16
xc4 top bot4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8
xc3 top bot3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4 mult=4
xc2 top bot2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
xc1 top bot1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 mult=1 $ 2 LSB

* LSB
xc0a top mid0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 mult=1 $ two units in series, half a unit
xc0b mid0 bot0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 mult=1
xmn_mid0 mid0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gives the midpoint a DC path and a known charge

* OFFSET CAPACITANCE
xcoff top vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=123 mult=123 $ low window starts near 400 codes of X/(1-X) with the dac_top parasitics
xcstep top bot_step sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=310 mult=310 $ step of 620 LSB: 400 codes overlap between windows

* GROUP SWITCHES
xsw9 vdda_g vss sel9 rst bot9 cdac_switch wsw=13.44
xsw8 vdda_g vss sel8 rst bot8 cdac_switch wsw=6.72
xsw7 vdda_g vss sel7 rst bot7 cdac_switch wsw=3.36
xsw6 vdda_g vss sel6 rst bot6 cdac_switch wsw=1.68
xsw5 vdda_g vss sel5 rst bot5 cdac_switch wsw=0.84
xsw4 vdda_g vss sel4 rst bot4 cdac_switch wsw=0.42
xsw3 vdda_g vss sel3 rst bot3 cdac_switch wsw=0.42
xsw2 vdda_g vss sel2 rst bot2 cdac_switch wsw=0.42
xsw1 vdda_g vss sel1 rst bot1 cdac_switch wsw=0.42
xsw0 vdda_g vss sel0 rst bot0 cdac_switch wsw=0.42
xsw_step vdda_g vss off_hi rst bot_step cdac_switch wsw=16.3

* RESET
* dac_top is released about 5 ns after the plates. A plate switch that opens
* while dac_top is still held leaves its channel charge outside the shared node,
* so the unselected groups inject nothing that depends on the code.
xr_dly rst rst_rc vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 280 kOhm
xc_dly rst_rc vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8 $ 25 fF: 7 ns to the inverter threshold
xmn_dly1 rst_b rst_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_dly1 rst_b rst_rc vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dly2 rst_late rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_dly2 rst_late rst_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_rst top rst_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: its own charge lands on dac_top

* WIRING
cwire_top top vss 60f $ wire estimate, dac_top across the array to the share switch
cwire_bot9 bot9 vss 25.6f $ bottom-plate wire estimates, 0.1 fF a unit
cwire_bot8 bot8 vss 12.8f
cwire_bot7 bot7 vss 6.4f
cwire_bot6 bot6 vss 3.2f
cwire_bot5 bot5 vss 1.6f
cwire_bot4 bot4 vss 0.8f
cwire_bot3 bot3 vss 0.4f
cwire_bot2 bot2 vss 0.2f
cwire_bot1 bot1 vss 0.1f
cwire_bot0 bot0 vss 0.1f
cwire_step bot_step vss 31f
.ends cdac

.subckt cdac_switch vdda_g vss sel rst bot wsw=0.42
* A group's bottom plate goes to vss while it is selected or reset, and floats otherwise.
xmp_nor_a nor_a sel vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_nor_b nor rst nor_a vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_nor_a nor sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_nor_b nor rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_inv gate nor vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_inv gate nor vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_sw bot gate vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ width follows the bit weight
.ends cdac_switch
