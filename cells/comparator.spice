.subckt comparator vdda_g vss inp inn en latch q

* ENABLE
* The preamp is switched off a short delay after latch rises, once the StrongARM has
* regenerated and the SR latch holds q, because it is not needed until the next enable.
xmenb_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenb_p en_b en vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlatb_n latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlatb_p latch_b latch vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdelay latch_b latch_rc vss sky130_fd_pr__res_high_po w=0.35 l=200 $ with 0.2 pF, 24 to 41 ns: several times the StrongARM delay at 20 uV
xcdelay latch_rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmlate_n latch_late latch_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlate_p latch_late latch_rc vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_p1 on_mid en_b vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_p2 amp_on latch_late on_mid vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_n1 amp_on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_n2 amp_on latch_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_n amp_off amp_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_p amp_off amp_on vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS
* Each tail source sits behind a unit resistor per mirror unit, so the mirror ratios hold
* with the first stage's source resistor in place.
xmpu pbias amp_on vdda_g vdda_g sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdeg_bias1 vdda_g deg_bias1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrdeg_bias2 deg_bias1 deg_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrdeg_bias3 deg_bias2 deg_bias3 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrdeg_bias4 deg_bias3 deg_bias4 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrdeg_bias5 deg_bias4 deg_bias5 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrdeg_bias6 deg_bias5 deg_bias vss sky130_fd_pr__res_high_po w=0.35 l=3
xmbias pbias pbias deg_bias vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2 uA at tt; lvt leaves 0.9 V across the resistor at ss, 1.62 V
xrbias pbias nbias vss sky130_fd_pr__res_high_po w=0.35 l=650 $ 650 kOhm, same poly as the loads so the output levels hold over res corners
xmen nbias amp_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST STAGE
* The pair's n-well is the tail's source, 4 kOhm below vdda_g. When the tail turns on, the
* well steps down by about 45 mV and its gate-to-well capacitance takes back the charge that
* the forming channels push onto both held inputs. A well on cs1 kicked the inputs by 18 mV,
* and a well on vdda_g left 1.3 mV at ff, 125 C. cs1 is held at vss while the preamp is off,
* so the step starts from one state at every corner and the compensation tracks it.
xrwell vdda_g well vss sky130_fd_pr__res_high_po w=0.35 l=3 $ one unit, 4 kOhm: leaves under 1 fC of the enable step at 125 C and 5 fC at -40 C
xmtail1 tail1 pbias well vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12 uA sets the noise, above 150 mV of V_DS at ss, 1.62 V, -40 C
xmcut1 cs1 amp_off tail1 vdda_g sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the lvt tail leakage at ff, 125 C, which a gate at vdda_g does not stop
xmpull cs1 amp_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminp o1p inp cs1 well sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 um2 a side: 1 mV offset sigma
xminn o1n inn cs1 well sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1p o1p vss vss sky130_fd_pr__res_high_po w=0.35 l=53 $ outputs near 0.41 V at ff, 1.98 V, 125 C leave the pair 300 mV of V_SD at 0.35 V input
xr1n o1n vss vss sky130_fd_pr__res_high_po w=0.35 l=53
xc1p o1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF and the second pair's gates: 70 ns pole with the loads, limits the noise bandwidth
xc1n o1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SECOND STAGE
xrdeg_tail1 vdda_g deg_tail1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrdeg_tail2 deg_tail1 deg_tail2 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrdeg_tail3 deg_tail2 deg_tail vss sky130_fd_pr__res_high_po w=0.35 l=3
xmtail2 tail2 pbias deg_tail vdda_g sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA: stage noise small against the first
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
