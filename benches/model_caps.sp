capacitance of each sensing node while its core decays
.param level=0.6

* The model integrates C(V) dV/dt = -I(V), so each node is held at a level through 1 H,
* which is a short at DC and an open at 1 MHz, and a unit AC current reads its capacitance.
vsupply vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vlevel level 0 {level}
lfeed_a level cap_a 1
lfeed_b level cap_b 1
iprobe_a 0 cap_a dc 0 ac 1
iprobe_b 0 cap_b dc 0 ac 1

* DECAYING CORES
* Bases low, precharge off, share switch open with dac_top reset, preamp off.
xpair vdda 0 low high low high cap_a cap_b sense_pair
cwire_a cap_a 0 {wire_cap_a}
cwire_b cap_b 0 {wire_cap_b}
xshare vdda 0 cap_a dac_top low tgate
xdac vdda 0 dac_top high high high high high high high high high high high high cdac
cwire_top dac_top 0 {wire_dac_top}
xcomparator vdda 0 cap_a cap_b low low q comparator
.end
