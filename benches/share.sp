charge sharing of core A onto the DAC: settling at the latch instant and the window start
.param code=0 step=0 enable=1 tr=1n

* SUPPLY AND HEADER
vsup vsup 0 {vdd}
rsup vsup VDD 0.5
vpd pd_src 0 0
rpd pd_src pd 1k
xheader VDD 0 vdda_g vddd_g pd header

* CONTROLS
* One bit of the edge table at 0.5 us a half-cycle: precharge to h2, decay from h3 to h5,
* plates and dac_top reset to h4, share and preamp enable at h6. The latch would fire at
* h7 (3.5 us) and stays low here, so the input is read undisturbed.
vpre pre_src 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre pre_src pre 1k
vrun run_src 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun run_src run 1k
vrst rst_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0)
rrst rst_src rst 1k
vshare share_src 0 pwl(0 0 3u 0 {3u+tr} {vdd})
rshare share_src share 1k
vlatch latch_src 0 0
rlatch latch_src latch 1k
ven en_src 0 pwl(0 0 3u 0 {3u+tr} {vdd*enable})
ren en_src en 1k

* PLATES
* Each plate switch sees its select ORed with the reset, as the logic drives it.
vstep step_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*step})
rstep step_src step_on 1k
vplate0 plate0_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/1) - 2*floor(code/2))})
rplate0 plate0_src plate_on0 1k
vplate1 plate1_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/2) - 2*floor(code/4))})
rplate1 plate1_src plate_on1 1k
vplate2 plate2_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/4) - 2*floor(code/8))})
rplate2 plate2_src plate_on2 1k
vplate3 plate3_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/8) - 2*floor(code/16))})
rplate3 plate3_src plate_on3 1k
vplate4 plate4_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/16) - 2*floor(code/32))})
rplate4 plate4_src plate_on4 1k
vplate5 plate5_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/32) - 2*floor(code/64))})
rplate5 plate5_src plate_on5 1k
vplate6 plate6_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/64) - 2*floor(code/128))})
rplate6 plate6_src plate_on6 1k
vplate7 plate7_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/128) - 2*floor(code/256))})
rplate7 plate7_src plate_on7 1k
vplate8 plate8_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/256) - 2*floor(code/512))})
rplate8 plate8_src plate_on8 1k
vplate9 plate9_src 0 pwl(0 {vdd} 2u {vdd} {2u+tr} {vdd*(floor(code/512) - 2*floor(code/1024))})
rplate9 plate9_src plate_on9 1k

* CORES, SWITCH, DAC AND COMPARATOR
* Core B is precharged and decays with core A, then holds inn.
xpair vdda_g 0 pre run pre run cap_a cap_b sense_pair
cwire_cap_a cap_a 0 40f $ wire estimate, as in the top level
cwire_cap_b cap_b 0 40f
xshare vdda_g 0 cap_a top share tgate
xdac vdda_g 0 top plate_on9 plate_on8 plate_on7 plate_on6 plate_on5 plate_on4 plate_on3 plate_on2 plate_on1 plate_on0 step_on rst cdac
xcmp vdda_g 0 cap_a cap_b en latch q comparator
cq q 0 10f $ SAR logic input

.control
set num_threads=1
save v(cap_a)

* SETTLING
* With the preamp enabled at share, as in every bit: the largest shared capacitance,
* a code whose small groups float, and a mid code and code 0 of the low window.
* Results live in the constant plot, defined before the first analysis, because each
* tran makes a new current plot.
let worst_residual = 0
let worst_plate_drift = 0
let full_drift = 0
let runs = 0
let low = -1
let high = -1
let top = -1
foreach case 1023 992 512 0
  alterparam code = $case
  if $case > 900
    alterparam step = 1
  else
    alterparam step = 0
  end
  alterparam enable = 1
  reset
  tran 2n 6u 0 10n

* The slow drift after settling is leakage. It is extrapolated back to the latch
* instant, so the residual is the unsettled part alone.
  let v_latch = -1
  let v_mid = -1
  let v_end = -1
  meas tran v_latch find v(cap_a) at=3.5u
  meas tran v_mid find v(cap_a) at=4.5u
  meas tran v_end find v(cap_a) at=6u
  let drift = (v_end - v_mid)/1.5u
  let residual = abs(v_latch - (v_mid - drift*1u))
  if v_latch < 0 or v_mid < 0 or v_end < 0
    let residual = 1
  end
  if residual > worst_residual
    let worst_residual = residual
  end
  if $case = 1023
    let full_drift = drift
  end
  if $case = 992
    let worst_plate_drift = abs(drift - full_drift)*0.5u
  end
  let runs = runs + 1
end

* WINDOW
* With the preamp off, so that its enable step, which the comparator rows cover, does
* not count as capacitance: code 0 of each window and the top of the high window.
foreach case 0 620 1643
  if $case = 0
    alterparam code = 0
    alterparam step = 0
  end
  if $case = 620
    alterparam code = 0
    alterparam step = 1
  end
  if $case = 1643
    alterparam code = 1023
    alterparam step = 1
  end
  alterparam enable = 0
  reset
  tran 2n 4.5u 0 10n
  let v_a = -1
  let v_shared = -1
  meas tran v_a find v(cap_a) at=2.99u
  meas tran v_shared find v(cap_a) at=4.5u
  let ratio = v_a/v_shared - 1
  if v_a < 0 or v_shared < 0
    let ratio = -1
  end
  if $case = 0
    let low = ratio
  end
  if $case = 620
    let high = ratio
  end
  if $case = 1643
    let top = ratio
  end
  let runs = runs + 1
end

if runs < 7 or low <= 0 or high <= low or top <= high
  let worst_residual = 1
  let low = 0
  let high = 0
  let top = 1
end
let value = worst_residual*1e6
echo "residual_uv = $&value"
* X/(1-X) per code in the host mapping
let value = low/1.1451e-04
echo "window_lsb = $&value"
* The C_off step in codes of the DAC's own slope, against the host's 620
let value = 1023*(high - low)/(top - high)
echo "step_codes = $&value"
let value = worst_plate_drift*1e6
echo "plate_leak_uv = $&value"
.endc
.end
