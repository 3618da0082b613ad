.subckt comparator vdda_g vss inp inn en latch q

* ENABLE
* The preamp runs while en is high and latch is low, so it turns off on the latch edge itself.
* The StrongARM decides from the second stage's outputs, which decay with a 60 ns pole.
xmoff_na amp_off en off_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_nb off_stack latchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_pa amp_off en vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff_pb amp_off latchb vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_n amp_on amp_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_p amp_on amp_off vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS
* The bias diode and both tails share one source node, the pair's n-well, so the mirror
* ratios hold without a degeneration chain per tail.
xmpu pbias amp_on vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbias pbias pbias well vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2 uA at tt; lvt leaves 0.9 V across the resistor at ss, 1.62 V
xrbias pbias nbias vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kOhm, same poly as the loads so the output levels hold over res corners
xmen nbias amp_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WELL STEP
* The well steps down when the tails turn on, and its gate-to-well capacitance takes back the
* charge that the forming channels and the rising common source push onto both held inputs.
* Part of that charge does not scale with the tail current, so part of the step must not
* follow the supply. The triode PMOS carries that part, because its resistance falls with
* VDD - V_TP as the bias current rises with VDD - V_SG.
xmwell well_mid vss vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ about 0.9 kOhm at tt; 15 mV of the step at tt, 21 mV at 125 C at either supply
xrwell well_mid well vss sky130_fd_pr__res_high_po w=0.35 l=0.8 $ 1.8 kOhm, the part of the step that follows the bias current

* FIRST STAGE
* cs1 is held at vss while the preamp is off, so the enable step starts from one state at every corner.
xmtail1 tail1 pbias well vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12 uA sets the noise, above 150 mV of V_DS at ss, 1.62 V, -40 C
xmcut1 cs1 amp_off tail1 vdda_g sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the lvt tail leakage at ff, 125 C, which a gate at vdda_g does not stop
xmpull cs1 amp_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminp o1p inp cs1 well sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 um2 a side: 1 mV offset sigma
xminn o1n inn cs1 well sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1p o1p vss vss sky130_fd_pr__res_high_po w=0.35 l=53 $ leaves the pair 270 mV of V_SD at 0.35 V input at ff, 1.98 V, 125 C
xr1n o1n vss vss sky130_fd_pr__res_high_po w=0.35 l=53
xc1p o1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF and the second pair's gates: 70 ns pole with the loads, limits the noise bandwidth
xc1n o1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SECOND STAGE
xmtail2 tail2 pbias well vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA: stage noise small against the first
xmcut2 cs2 amp_off tail2 vdda_g sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2p o2p o1p cs2 cs2 sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ standard Vt lets o2 sit above o1 for more gain; 40 um2 keeps its offset at the input near 0.3 mV
xm2n o2n o1n cs2 cs2 sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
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
* q is the set side of the latch and drives the logic directly.
xmsp1 q da_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp2 q qb vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn1 q da_b set_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2 set_stack qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp1 qb db_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrp2 qb q vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrn1 qb db_b reset_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn2 reset_stack q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
