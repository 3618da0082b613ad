charge sharing of core A onto the DAC at one code
.param code=0 off=0 tr=1n
vsup vsup 0 {vdd}
rsup vsup vdda_g 10
cdec vdda_g 0 1n

* CONTROLS
vpre pre_s 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre pre_s pre 1k
vrun run_s 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun run_s run 1k
vrst rst_s 0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0)
rrst rst_s rst 1k
vshare share_s 0 pwl(0 0 3u 0 {3u+tr} {vdd})
rshare share_s share 1k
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

* CORE, SWITCH AND DAC
xpair vdda_g 0 pre run pre 0 cap_a cap_b sense_pair $ core B precharged and idle
xgate cap_a 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=128 mult=128 $ stand-in for the comparator gate
xshare vdda_g 0 cap_a top share tgate
xdac vdda_g 0 top sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 off_hi rst cdac

.control
set num_threads=1
save v(cap_a) v(top)
tran 2n 4u 0 10n
meas tran v_a find v(cap_a) at=2.99u
meas tran v_share find v(cap_a) at=3.5u
meas tran v_late find v(cap_a) at=3.9u
let drift_uv = (v_late - v_share)*1e6
echo "drift_uv = $&drift_uv"
meas tran v_top find v(top) at=3.9u
let ratio_lsb = (v_a/v_share - 1)/1.089e-4
echo "v_a = $&v_a"
echo "v_share = $&v_share"
echo "v_top = $&v_top"
echo "ratio_lsb = $&ratio_lsb"
.endc
.end
