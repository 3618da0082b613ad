kick of the comparator enable on the shared inputs
.param code=512 off=0 ten=3u tr=1n
vsup vsup 0 {vdd}
rsup vsup vdda_g 10
cdec vdda_g 0 1n

vpre pre_s 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre pre_s pre 1k
vrun run_s 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun run_s run 1k
vrunb runb_s 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrunb runb_s runb 1k
vrst rst_s 0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0)
rrst rst_s rst 1k
vshare share_s 0 pwl(0 0 3u 0 {3u+tr} {vdd})
rshare share_s share 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})
ren en_s en 1k
vlat lat_s 0 0
rlat lat_s lat 1k
voff off_s 0 {vdd*off}
roff off_s off_hi 1k
vsel0 sel0_s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rsel1 sel1_s sel1 1k
vsel2 sel2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rsel2 sel2_s sel2 1k
vsel3 sel3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rsel3 sel3_s sel3 1k
vsel4 sel4_s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rsel4 sel4_s sel4 1k
vsel5 sel5_s 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rsel5 sel5_s sel5 1k
vsel6 sel6_s 0 {vdd*(floor(code/64) - 2*floor(code/128))}
rsel6 sel6_s sel6 1k
vsel7 sel7_s 0 {vdd*(floor(code/128) - 2*floor(code/256))}
rsel7 sel7_s sel7 1k
vsel8 sel8_s 0 {vdd*(floor(code/256) - 2*floor(code/512))}
rsel8 sel8_s sel8 1k
vsel9 sel9_s 0 {vdd*(floor(code/512) - 2*floor(code/1024))}
rsel9 sel9_s sel9 1k

xa vdda_g 0 pre run cap_a sense_core
xb vdda_g 0 pre runb cap_b sense_core
xshare vdda_g 0 cap_a top share tgate
xdac vdda_g 0 top sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 off_hi rst cdac
xcmp vdda_g 0 cap_a cap_b en lat q comparator

.control
set num_threads=1
save v(cap_a) v(cap_b)
tran 2n 3.6u 0 5n
meas tran va find v(cap_a) at=2.95u
meas tran vb find v(cap_b) at=2.95u
meas tran vs find v(cap_a) at=3.5u
meas tran vb2 find v(cap_b) at=3.5u
let diff_uv = (vs - vb2)*1e6
let kick_b_uv = (vb2 - vb)*1e6
echo "va = $&va"
echo "vs = $&vs"
echo "diff_uv = $&diff_uv"
echo "kick_b_uv = $&kick_b_uv"
.endc
.end
