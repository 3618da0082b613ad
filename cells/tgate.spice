.subckt tgate vdd vss a b en
* CONTROL INVERTER
xmn_inv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_inv enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SWITCH PAIR
* Low-Vt devices, because at ss, 1.62 V, -40 C and a 0.7 V common mode a standard-Vt
* pair has about 0.1 V of overdrive and threshold mismatch left it unsettled at the latch.
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the low common modes at 125 C
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest low-Vt PMOS; settles the high window's 3 pF well within 0.5 us
.ends tgate
