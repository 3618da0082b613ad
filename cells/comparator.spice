.subckt comparator vdda_g vss inp inn en latch q

* BIAS
xmpu pbias en vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbias pbias pbias vdda_g vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2 uA at tt; lvt leaves 0.9 V across the resistor at ss, 1.62 V
xrbias pbias nbias vss sky130_fd_pr__res_high_po w=0.35 l=650 $ 650 kOhm, same poly as the loads so the output levels hold over res corners
xmen nbias en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST STAGE
* The pair's n-well is on vdda_g, not on cs1. A well that follows cs1 when en rises kicks both
* held inputs by about 18 mV through the gate-to-well capacitance, and this tie keeps it near 1 mV.
xmtail1 cs1 pbias vdda_g vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 8 uA, above 150 mV of V_DS at ss, 1.62 V, -40 C
xminp o1p inp cs1 vdda_g sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 um2 a side: 1 mV offset sigma
xminn o1n inn cs1 vdda_g sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1p o1p vss vss sky130_fd_pr__res_high_po w=0.35 l=90 $ keeps the pair saturated at 0.35 V input, ff, 125 C
xr1n o1n vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xc1p o1p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: 70 ns pole, limits the noise bandwidth
xc1n o1n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SECOND STAGE
xmtail2 cs2 pbias vdda_g vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA: stage noise small against the first
xm2p o2p o1p cs2 cs2 sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ standard Vt lets o2 sit above o1 for more gain
xm2n o2n o1n cs2 cs2 sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2p o2p vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xr2n o2n vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xc2p o2p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ second pole near the first with the latch gates, takes the latch kickback
xc2n o2n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CLOCK
xmclkn latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclkp latchb latch vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM LATCH
xmsat tail latchb vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak tail: a few ns of integration before regeneration
xmsa1 xa o2n tail vdda_g sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa2 xb o2p tail vdda_g sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa3 da db xa vdda_g sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa4 db da xb vdda_g sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa5 da db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa6 db da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrxa xa latchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrxb xb latchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrda da latchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrdb db latchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH BUFFERS
* Inverters give da and db equal loads whatever the SR latch holds. Loaded straight by the SR latch,
* the StrongARM decided against 20 uV inputs, always for the state it held.
xmbna da_b da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpa da_b da vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbnb db_b db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpb db_b db vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
xmsp1 sq da_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp2 sq sqb vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn1 sq da_b set_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2 set_stack sqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp1 sqb db_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrp2 sqb sq vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrn1 sqb db_b reset_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn2 reset_stack sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
xmqn q sqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqp q sqb vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator
