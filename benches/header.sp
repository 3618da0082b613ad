power-down header with a sensing core and a clocked logic load
.include cells/header.spice
.include cells/sense_pair.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tr=1n
.param t_wake=4u
.param t_pre1=6u
.param t_run=7.5u
.param t_pre2=9u
.param t_sleep=13u

* LOGIC LOAD
* Four slices clock 32 flops that all toggle on the rising edge. The SAR controller
* clocks about 40 flops on each edge, most of which hold their state.
.subckt toggle_slice rail vss clk
xbuf clk vss vss rail rail gclk sky130_fd_sc_hd__clkbuf_4
cwire gclk vss 30f $ wire estimate, clock branch
xf0 gclk d0 vss vss rail rail q0 sky130_fd_sc_hd__dfxtp_1
xi0 q0 vss vss rail rail d0 sky130_fd_sc_hd__inv_1
xf1 gclk d1 vss vss rail rail q1 sky130_fd_sc_hd__dfxtp_1
xi1 q1 vss vss rail rail d1 sky130_fd_sc_hd__inv_1
xf2 gclk d2 vss vss rail rail q2 sky130_fd_sc_hd__dfxtp_1
xi2 q2 vss vss rail rail d2 sky130_fd_sc_hd__inv_1
xf3 gclk d3 vss vss rail rail q3 sky130_fd_sc_hd__dfxtp_1
xi3 q3 vss vss rail rail d3 sky130_fd_sc_hd__inv_1
xf4 gclk d4 vss vss rail rail q4 sky130_fd_sc_hd__dfxtp_1
xi4 q4 vss vss rail rail d4 sky130_fd_sc_hd__inv_1
xf5 gclk d5 vss vss rail rail q5 sky130_fd_sc_hd__dfxtp_1
xi5 q5 vss vss rail rail d5 sky130_fd_sc_hd__inv_1
xf6 gclk d6 vss vss rail rail q6 sky130_fd_sc_hd__dfxtp_1
xi6 q6 vss vss rail rail d6 sky130_fd_sc_hd__inv_1
xf7 gclk d7 vss vss rail rail q7 sky130_fd_sc_hd__dfxtp_1
xi7 q7 vss vss rail rail d7 sky130_fd_sc_hd__inv_1
.ends toggle_slice

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* PINS
vpd pd_s 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+tr} 0 {t_sleep} 0 {t_sleep+tr} {vdd})
rpd pd_s pd 1k
vclk clk_s 0 pulse(0 {vdd} 0.5u {tr} {tr} {0.5u-tr} 1u)
rclk clk_s clk 1k

* CORE CONTROLS
vpre pre_s 0 pwl(0 0 {t_pre1} 0 {t_pre1+tr} {vdd} {t_pre1+1u} {vdd} {t_pre1+1u+tr} 0 {t_pre2} 0 {t_pre2+tr} {vdd} {t_pre2+1u} {vdd} {t_pre2+1u+tr} 0)
rpre pre_s pre 1k
vrun run_s 0 pwl(0 0 {t_run} 0 {t_run+tr} {vdd} {t_run+1u} {vdd} {t_run+1u+tr} 0)
rrun run_s run 1k

* DEVICE UNDER TEST
xhdr vdd 0 vdda_g vddd_g pd header

* ANALOG LOAD
xpair vdda_g 0 pre run pre 0 cap cap_b sense_pair $ core B precharged and idle
xgate cap 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=480 mult=480 $ comparator input gate on cap_a
xbias vdda_g 0 0 sky130_fd_pr__res_high_po w=0.69 l=200 $ about 20 uA, preamp and bias

* LOGIC LOAD
xs0 vddd_g 0 clk toggle_slice
xs1 vddd_g 0 clk toggle_slice
xs2 vddd_g 0 clk toggle_slice
xs3 vddd_g 0 clk toggle_slice

.control
set num_threads=1
save v(vsup) v(vdd) v(pd) v(vdda_g) v(vddd_g) v(cap) i(vsup)
tran 2n 20u 0 5n

let supply = -i(vsup)
let pd_norm = v(pd)/v(vsup)
let analog_norm = v(vdda_g)/v(vsup)
let logic_norm = v(vddd_g)/v(vsup)
let logic_drop = v(vdd) - v(vddd_g)

* FAILED MEASURES
let t_release = -1
let t_up_a = -1
let t_up_d = -1
let t_sleep = -1
let t_down_a = -1
let t_down_d = -1

* WAKE
meas tran t_release when pd_norm=0.5 fall=1
meas tran t_up_a when analog_norm=0.95 rise=1
meas tran t_up_d when logic_norm=0.95 rise=1
meas tran inrush max supply from=4u to=4.4u

* PRECHARGE OF THE CORE
meas tran rail_before find v(vdda_g) at=8.99u
meas tran rail_min min v(vdda_g) from=9u to=10u
meas tran rail_half find v(vdda_g) at=9.5u
meas tran cap_half find v(cap) at=9.5u

* LOGIC EDGES
meas tran logic_drop_max max logic_drop from=10u to=12u

* POWER-DOWN
meas tran t_sleep when pd_norm=0.5 rise=1
meas tran t_down_a when analog_norm=0.05 fall=1
meas tran t_down_d when logic_norm=0.05 fall=1
meas tran leak avg supply from=16u to=20u

* FIGURES
if t_release < 0 or t_up_a < t_release or t_up_d < t_release
  let rise_us = 1000
else
  let rise_us = (max(t_up_a, t_up_d) - t_release)*1e6
end
if t_sleep < 0 or t_down_a < t_sleep or t_down_d < t_sleep
  let fall_us = 1000
else
  let fall_us = (max(t_down_a, t_down_d) - t_sleep)*1e6
end
let inrush_ma = inrush*1e3
let droop_mv = (rail_before - rail_min)*1e3
let precharge_mv = (rail_half - cap_half)*1e3
let droop_logic_mv = logic_drop_max*1e3
let leak_na = leak*1e9
echo "rise_us = $&rise_us"
echo "inrush_ma = $&inrush_ma"
echo "droop_mv = $&droop_mv"
echo "precharge_mv = $&precharge_mv"
echo "droop_logic_mv = $&droop_logic_mv"
echo "fall_us = $&fall_us"
echo "leak_na = $&leak_na"
.endc
.end
