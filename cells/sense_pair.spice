.subckt sense_pair vdda_g vss pre_a run_a pre_b run_b cap_a cap_b
* The two cores are drawn as one block, their C_S units interleaved in common
* centroid, so this leaf carries no wire loads of its own.

* CORE A SAMPLING CAPACITOR
xcs_a cap_a vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4096 mult=4096 $ 4096 units, 12.8 pF: LSB/C_A near 1.15e-4 with the LSB as two units in series

* CORE A DIODE
* Collector is the substrate. The base is the n-well, so the decay starts and stops there and no switch carries the emitter current.
xq_a vss base_a cap_a sky130_fd_pr__pnp_05v5_W3p40L3p40

* CORE A BASE DRIVER
xmn_base_a base_a run_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 150 Ohm, under 20 Ohm seen from the emitter at beta near 16
xmp_base_a base_a run_a vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the n-well and its 15 fF within a few ns

* CORE A PRECHARGE T-SWITCH
xmn_pre_a preb_a pre_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pre_a preb_a pre_a vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_top_a mid_a preb_a vdda_g vdda_g sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 13 pF to the rail within 1 us at ss_cold
xmp_cap_a cap_a preb_a mid_a vdda_g sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ thick oxide: its p+ junction leaks a tenth of a thin device's at 125 C
xmn_mid_a mid_a preb_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes the upper device's leakage to vss while off

* CORE B SAMPLING CAPACITOR
xcs_b cap_b vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4096 mult=4096

* CORE B DIODE
xq_b vss base_b cap_b sky130_fd_pr__pnp_05v5_W3p40L3p40

* CORE B BASE DRIVER
xmn_base_b base_b run_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp_base_b base_b run_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE B PRECHARGE T-SWITCH
xmn_pre_b preb_b pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pre_b preb_b pre_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_top_b mid_b preb_b vdda_g vdda_g sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_cap_b cap_b preb_b mid_b vdda_g sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_mid_b mid_b preb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_pair
