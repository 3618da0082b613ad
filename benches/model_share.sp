charge sharing of a held core A onto dac_top at single DAC groups
.param level=0.6 code=0 step=0 tr=1n

* An ideal switch holds cap_a at the level until 0.3 us. The plates and dac_top are reset until
* 0.4 us, and the share switch closes at 0.5 us with the preamp off, as in the window rows.
vsupply vdda 0 {vdd}
vlow low 0 0
vforce force 0 {level}
vforce_on force_on 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+tr} 0)
sforce force cap_a force_on 0 force_switch
.model force_switch sw vt={vdd/2} ron=10 roff=1e15
vhold hold 0 0.6
rhold hold cap_b 1e9 noisy=0

* CONTROLS
vrst rst 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} 0)
vshare share 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd})
vstep step_on 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*step})
vplate0 plate_on0 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/1) - 2*floor(code/2))})
vplate1 plate_on1 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/2) - 2*floor(code/4))})
vplate2 plate_on2 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/4) - 2*floor(code/8))})
vplate3 plate_on3 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/8) - 2*floor(code/16))})
vplate4 plate_on4 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/16) - 2*floor(code/32))})
vplate5 plate_on5 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/32) - 2*floor(code/64))})
vplate6 plate_on6 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/64) - 2*floor(code/128))})
vplate7 plate_on7 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/128) - 2*floor(code/256))})
vplate8 plate_on8 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/256) - 2*floor(code/512))})
vplate9 plate_on9 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+tr} {vdd*(floor(code/512) - 2*floor(code/1024))})

* HELD CORES, SWITCH, DAC AND COMPARATOR
* Bases high and precharge off, as after a decay.
xpair vdda 0 low low low low cap_a cap_b sense_pair
cwire_a cap_a 0 {wire_cap_a}
cwire_b cap_b 0 {wire_cap_b}
xshare vdda 0 cap_a dac_top share tgate
xdac vdda 0 dac_top plate_on9 plate_on8 plate_on7 plate_on6 plate_on5 plate_on4 plate_on3 plate_on2 plate_on1 plate_on0 step_on rst cdac
cwire_top dac_top 0 {wire_dac_top}
xcomparator vdda 0 cap_a cap_b low low q comparator
.end
