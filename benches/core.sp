sensing core pair, one decay at t1 and t2
.param tr=1n

* SUPPLY AND HEADER
vsup vsup 0 {vdd}
rsup vsup VDD 0.5
vpd pd_src 0 0
rpd pd_src pd 1k
xheader VDD 0 vdda_g vddd_g pd header

* CONTROLS
vpre pre_src 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre pre_src pre 1k
vrun_a run_a_src 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun_a run_a_src run_a 1k
vrun_b run_b_src 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 9.5u {vdd} {9.5u+tr} 0)
rrun_b run_b_src run_b 1k
vlow low_src 0 0
rlow low_src low 1k

* CORES AND THEIR LOAD
* The comparator sits on both held nodes with its preamp off, as during the decays.
xpair vdda_g 0 pre run_a pre run_b cap_a cap_b sense_pair
cwire_cap_a cap_a 0 40f $ wire estimate, as in the top level
cwire_cap_b cap_b 0 40f
xcmp vdda_g 0 cap_a cap_b low low q comparator
cq q 0 10f $ SAR logic input

.control
set num_threads=1
save v(cap_a) v(cap_b)
tran 2n 11u 0 10n
let v_pre = -1
let v_a = -1
let v_b = -1
let v_a_end = -1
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
if v_pre < 0 or v_a < 0 or v_b < 0 or v_a_end < 0
  let dv_mv = -1
end
echo "v_a_mv = $&va_mv"
echo "v_b_mv = $&vb_mv"
echo "dv_mv = $&dv_mv"
echo "x = $&x"
echo "x_ratio = $&xr"
echo "droop_a_uv = $&droop_a_uv"
.endc
.end
