sensing core pair decayed alike for t1, difference of the held voltages
.include $ROOT/cells/comparator.spice
.param tr=1n
vsup vsup 0 {vdd}
rsup vsup vdda_g 10
cdec vdda_g 0 1n

* CONTROLS
* Each core has its own source and 1 kOhm, with the same edges.
vpre_a pre_a_s 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre_a pre_a_s pre_a 1k
vpre_b pre_b_s 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre_b pre_b_s pre_b 1k
vrun_a run_a_s 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun_a run_a_s run_a 1k
vrun_b run_b_s 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun_b run_b_s run_b 1k

* PAIR AND ITS LOAD
xpair vdda_g 0 pre_a run_a pre_b run_b cap_a cap_b sense_pair
vidle idle 0 0
rcmp_en idle cmp_en 1k
rcmp_latch idle cmp_latch 1k
xcmp vdda_g 0 cap_a cap_b cmp_en cmp_latch q comparator

.control
set num_threads=1
save v(cap_a) v(cap_b) v(run_a) v(run_b) v(vdda_g)
tran 2n 3.5u 0 10n

* SEQUENCE
* Both cores must start full, decay from the same edge for 1 us and then hold.
let supply = -1
let va_pre = -1
let vb_pre = -1
let rise_a = -1
let rise_b = -1
let fall_a = -1
let fall_b = -1
let va = -1
let vb = -1
let va_late = -1
let vb_late = -1
meas tran supply find v(vdda_g) at=0.99u
meas tran va_pre find v(cap_a) at=0.99u
meas tran vb_pre find v(cap_b) at=0.99u
meas tran rise_a when v(run_a)=0.9 rise=1
meas tran rise_b when v(run_b)=0.9 rise=1
meas tran fall_a when v(run_a)=0.9 fall=1
meas tran fall_b when v(run_b)=0.9 fall=1
meas tran va find v(cap_a) at=3u
meas tran vb find v(cap_b) at=3u
meas tran va_late find v(cap_a) at=3.5u
meas tran vb_late find v(cap_b) at=3.5u
let diff_uv = 1e6
if va_pre gt supply - 0.02 and vb_pre gt supply - 0.02
  if abs(rise_a - rise_b) lt 1n and abs(fall_a - fall_b) lt 1n and abs(fall_a - rise_a - 1u) lt 10n
    if va gt 0.2 and va lt supply - 0.5 and vb gt 0.2 and vb lt supply - 0.5
      if abs(va_late - va) lt 1m and abs(vb_late - vb) lt 1m
        let diff_uv = abs(va - vb)*1e6
      end
    end
  end
end
let va_mv = va*1000
let vb_mv = vb*1000
echo "va_mv = $&va_mv"
echo "vb_mv = $&vb_mv"
echo "diff_uv = $&diff_uv"
.endc
.end
