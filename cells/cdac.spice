.subckt cdac vdda_g vss top plate_on9 plate_on8 plate_on7 plate_on6 plate_on5 plate_on4 plate_on3 plate_on2 plate_on1 plate_on0 step_on rst
* Every capacitor is the 1.1 um unit of the sensing cores, so the code keeps its
* ratio to C_A over the cap corners. The unselected groups float on dac_top through
* their bottom-plate parasitics, which are held small so that the window start
* moves little between the cap corners.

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
xcoff top vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=123 mult=123 $ low window starts near 330 LSB of X/(1-X) with the dac_top parasitics
xcstep top bot_step sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=310 mult=310 $ step of 620 LSB: 400 codes overlap between windows

* GROUP SWITCHES
* A group's bottom plate is held at vss while it is selected or reset, and floats otherwise.
* The logic drives each gate with its select ORed with the reset. An unselected group still
* couples dac_top to vss through its switch junction, so from bit 6 up the switch width
* follows the weight and the junction stays a fixed share of the group. Below bit 6 the
* switches are at the minimum width and their junctions give the DAC about 1 LSB of DNL.
xmn_sw9 bot9 plate_on9 vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ junction near 1% of the group, settles the plate in a few ns
xmn_sw8 bot8 plate_on8 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmn_sw7 bot7 plate_on7 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmn_sw6 bot6 plate_on6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ first scaled switch
xmn_sw5 bot5 plate_on5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sw4 bot4 plate_on4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sw3 bot3 plate_on3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sw2 bot2 plate_on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sw1 bot1 plate_on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sw0 bot0 plate_on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sw_step bot_step step_on vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.15 ad=3.538 as=3.538 pd=24.98 ps=24.98 $ scaled like bit 9, so the step keeps its 620 LSB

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

* UNIT WIRING
* The DAC is to be drawn from the unit cell of the sensing pair, whose extraction puts
* 1.171 pF of wiring between each core's top plates and its bottom-plate net, 0.286 fF
* a unit. Each group carries the same share, so C_DAC/C_A keeps its ratio.
cunit9 top bot9 73.2f $ 256 units
cunit8 top bot8 36.6f
cunit7 top bot7 18.3f
cunit6 top bot6 9.15f
cunit5 top bot5 4.58f
cunit4 top bot4 2.29f
cunit3 top bot3 1.14f
cunit2 top bot2 0.572f
cunit1 top bot1 0.286f
cunit0a top mid0 0.286f
cunit0b mid0 bot0 0.286f
cunit_off top vss 35.2f $ 123 units
cunit_step top bot_step 88.7f $ 310 units

* WIRING
cwire_top top vss 20f $ wire estimate, share switch beside the array; the straps over the array couple to the plates below and count with the units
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
