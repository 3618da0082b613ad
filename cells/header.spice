.subckt header vdd vss vdda_g vddd_g pd
* SOFT START
* The headers switch through the gate resistor while the clamps take pd directly, so the
* rails ramp over 50 to 110 ns on wake. Driven hard, the headers drew 14 mA from VDD at ff.
xrsoft pd gate vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kOhm with 0.6 pF of header gate

* ANALOG HEADER
xmp_a vdda_g gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 Ohm at ss_cold, about 1 nA off at ff_hot

* LOGIC HEADER
xmp_d vddd_g gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clock edges draw a few mA for a nanosecond

* RAIL CLAMPS
xmn_a vdda_g pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the overlap with the header at pd edges stays near 0.1 mA
xmn_d vddd_g pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
xdec_a vdda_g vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=15 mult=15 $ 12 pF
xdec_d vddd_g vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=8 mult=8 $ 6.5 pF
.ends header
