step of each held voltage when its core's base lifts at the end of the decay
.param level_a=0.6 level_b=0.55 tr=1n

* Ideal switches hold cap_a and cap_b at the model's V_A and V_B while the cores decay, and
* let go at 0.3 us, on the edge that lifts both bases. What the nodes then do until they hold is
* the stop: the junction's charge as the base rises, and the decay during the edge.
vsupply vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vforce_a force_a 0 {level_a}
vforce_b force_b 0 {level_b}
vrelease release 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+tr} 0)
sforce_a force_a cap_a release 0 force_switch
sforce_b force_b cap_b release 0 force_switch
.model force_switch sw vt={vdd/2} ron=10 roff=1e15
vrun run_src 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+tr} 0)
rrun run_src run 1k

* CORES
* Precharge off, share switch open with dac_top reset, preamp off.
xpair vdda 0 low run low run cap_a cap_b sense_pair
cwire_a cap_a 0 {wire_cap_a}
cwire_b cap_b 0 {wire_cap_b}
xshare vdda 0 cap_a dac_top low tgate
xdac vdda 0 dac_top high high high high high high high high high high high high cdac
cwire_top dac_top 0 {wire_dac_top}
xcomparator vdda 0 cap_a cap_b low low q comparator
.end
