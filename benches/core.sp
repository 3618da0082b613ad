sensing core pair, one decay at t1 and t2
.param tr=1n
vsup vsup 0 {vdd}
rsup vsup vdda_g 10
cdec vdda_g 0 1n

* CONTROLS
vpre pre_s 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre pre_s pre 1k
vrun_a run_a_s 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun_a run_a_s run_a 1k
vrun_b run_b_s 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 9.5u {vdd} {9.5u+tr} 0)
rrun_b run_b_s run_b 1k

* CORES
xpair vdda_g 0 pre run_a pre run_b cap_a cap_b sense_pair

* COMPARATOR GATES
xgate_a cap_a 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=128 mult=128 $ stand-in for the comparator gate, 0.4 pF
xgate_b cap_b 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=128 mult=128

.control
set num_threads=1
save v(cap_a) v(cap_b) i(vsup)
tran 2n 11u 0 10n
meas tran v_pre find v(cap_a) at=0.99u
meas tran v_a find v(cap_a) at=3u
meas tran v_b find v(cap_b) at=10u
meas tran v_a_end find v(cap_a) at=11u
let x = (v_a - v_b)/v_a
let xr = x/(1 - x)
let va_mv = v_a*1000
let vb_mv = v_b*1000
let dv_mv = (v_a - v_b)*1000
let droop_a_uv = (v_a - v_a_end)*1e6
echo "v_a_mv = $&va_mv"
echo "v_b_mv = $&vb_mv"
echo "dv_mv = $&dv_mv"
echo "x = $&x"
echo "x_ratio = $&xr"
echo "droop_a_uv = $&droop_a_uv"
.endc
.end
