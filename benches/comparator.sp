comparator testbench: decisions, headroom, gain and enable step on held cores at three common modes
.param cm=0.6 code=422 off=0 tr=1n
.param step1=1m step2=-20u step3=20u step4=-10u step5=10u step6=-5u step7=5u step8=0

* SUPPLIES
* The comparator has its own source, so its current is read apart from the load cells.
vsupply vdda 0 {vdd}
vsupply_load vload 0 {vdd}

* CLOCKS
* One bit every 4 us as sar_ctrl runs it: en at h6, latch at h7, both low at the next h0.
ven en_src 0 pulse(0 {vdd} 3u {tr} {tr} 0.999u 4u)
vlatch latch_src 0 pulse(0 {vdd} 3.5u {tr} {tr} 0.499u 4u)
ren en_src en 1k
rlatch latch_src latch 1k

* HELD INPUTS
* Both cores hold (precharge off, bases high). Each bit, transmission gates sample the sources
* onto the cores and open 100 ns before en rises. The share switch is open for the seven decisions,
* so both inputs carry one core and neither the sampling switches nor the enable shift their
* difference. It closes for an eighth bit, in which inp carries C_A with dac_top and the groups
* of the code that balances V_B at the corner temperature.
vpre pre_src 0 0
rpre pre_src pre 1k
vrun run_src 0 0
rrun run_src run 1k
vshare share_src 0 pwl(0 0 28.2u 0 {28.2u+tr} {vdd})
rshare share_src share 1k
vrst rst_src 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tr} 0)
rrst rst_src rst 1k
vtrack track_src 0 pulse({vdd} 0 2.9u {tr} {tr} 1.5u 4u)
rtrack track_src track 1k
vtrack_b track_b_src 0 pulse(0 {vdd} 2.9u {tr} {tr} 1.5u 4u)
rtrack_b track_b_src track_b 1k
vsource_p source_p_src 0 pwl(0 {cm+step1/2} 4.5u {cm+step1/2} 4.6u {cm+step2/2} 8.5u {cm+step2/2}
+ 8.6u {cm+step3/2} 12.5u {cm+step3/2} 12.6u {cm+step4/2} 16.5u {cm+step4/2} 16.6u {cm+step5/2}
+ 20.5u {cm+step5/2} 20.6u {cm+step6/2} 24.5u {cm+step6/2} 24.6u {cm+step7/2} 28.5u {cm+step7/2}
+ 28.6u {cm+step8/2})
vsource_n source_n_src 0 pwl(0 {cm-step1/2} 4.5u {cm-step1/2} 4.6u {cm-step2/2} 8.5u {cm-step2/2}
+ 8.6u {cm-step3/2} 12.5u {cm-step3/2} 12.6u {cm-step4/2} 16.5u {cm-step4/2} 16.6u {cm-step5/2}
+ 20.5u {cm-step5/2} 20.6u {cm-step6/2} 24.5u {cm-step6/2} 24.6u {cm-step7/2} 28.5u {cm-step7/2}
+ 28.6u {cm-step8/2})
rsource_p source_p_src source_p 1k
rsource_n source_n_src source_n 1k
* The sampling gates are lvt and wide, because the tgate cell tracks too slowly at 0.8 V
* input at ss, 1.62 V, -40 C to set 5 uV steps within the 2.4 us of tracking.
xsample_pn source_p track cap_a 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsample_pp source_p track_b cap_a vload sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsample_nn source_n track cap_b 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsample_np source_n track_b cap_b vload sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair vload 0 pre run pre run cap_a cap_b sense_pair
cwire_cap_a cap_a 0 40f $ wire estimate, as at the top level
cwire_cap_b cap_b 0 40f
xshare vload 0 cap_a dac_top share tgate
xdac vload 0 dac_top sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 off_hi rst cdac
voff off_src 0 {vdd*off}
roff off_src off_hi 1k
vsel0 sel0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rsel1 sel1_src sel1 1k
vsel2 sel2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rsel2 sel2_src sel2 1k
vsel3 sel3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rsel3 sel3_src sel3 1k
vsel4 sel4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rsel4 sel4_src sel4 1k
vsel5 sel5_src 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rsel5 sel5_src sel5 1k
vsel6 sel6_src 0 {vdd*(floor(code/64) - 2*floor(code/128))}
rsel6 sel6_src sel6 1k
vsel7 sel7_src 0 {vdd*(floor(code/128) - 2*floor(code/256))}
rsel7 sel7_src sel7 1k
vsel8 sel8_src 0 {vdd*(floor(code/256) - 2*floor(code/512))}
rsel8 sel8_src sel8 1k
vsel9 sel9_src 0 {vdd*(floor(code/512) - 2*floor(code/1024))}
rsel9 sel9_src sel9 1k

* Without this the truncation error lets the latch regenerate from integration noise at sub-millivolt inputs.
.option trtol=1

* DEVICE UNDER TEST
xdut vdda 0 cap_a cap_b en latch q comparator

* LOGIC LOAD
xloadn q_bar q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp q_bar q vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwire q 0 10f $ wire estimate to the SAR logic

* TEMPERATURE PROBE
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
set num_threads=1
save v(vdda) v(en) v(latch) v(q) v(cap_a) v(cap_b) v(xdut.cs1) v(xdut.well) v(xdut.tail1) v(xdut.o1p) v(xdut.o1n) v(temperature) i(vsupply)
let boltzmann_per_charge = 8.617333e-5
let worst_resolve = 0
let worst_delay = 0
let worst_tail = 10
let worst_current = 0
let worst_idle = 0
let worst_charge = 0
let worst_after = 0
let worst_kickback = 0
let worst_core_step = 0
let step_p = 1
let step_n = 1
let step = 1
let step_lsb = 1e3
let drift_p = 1
let drift_n = 1
let vsd = -1
let gain = -1
let runs = 0

* CORNER OPERATING POINT
* V_B and the balancing code at the corner temperature, from the operating-point table of the
* architecture and the plan's first host mapping X/(1-X) = (code + 620 range + 376) 1.1204e-4.
* It puts dac_top up to 34 codes away from the code of the host's present mapping
* (model/host.py), 34 at -40 C and 10 at 125 C.
op
let celsius = v(temperature)
let kelvin = celsius + 273.15
let level_corner = 0.740 - 2.09e-3*(celsius + 40)
if celsius < 27
  let ratio = 0.0568 + (0.0894 - 0.0568)*(celsius + 40)/67
else
  let ratio = 0.0894 + (0.1811 - 0.0894)*(celsius - 27)/98
end
let full = floor(ratio/1.1204e-4 - 376 + 0.5)
let high_window = 0
if full > 1023
  let full = full - 620
  let high_window = 1
end
set level_corner = "$&level_corner"
set full = "$&full"
set high_window = "$&high_window"
alterparam code = $full
alterparam off = $high_window

* The first run is at the corner's own V_B, the others span the common-mode range.
foreach common $level_corner 0.35 0.8
  alterparam cm = $common
  reset
  tran 0.5n 32u 0 2n
  let held_difference = v(cap_a) - v(cap_b)
  let stage_difference = v(xdut.o1p) - v(xdut.o1n)
  let tail_vds = v(xdut.well) - v(xdut.tail1)
  let vsd_p = v(xdut.cs1) - v(xdut.o1p)
  let vsd_n = v(xdut.cs1) - v(xdut.o1n)

  let supply = 0
  meas tran supply find v(vdda) at=1u
  let half = supply/2

* DECISIONS
* Each bit is read at the decision instant, 5 ns before latch rises, and q 100 ns after it.
  let right = vector(7)*0
  let size = vector(7)*0
  let signed = vector(7)*0
  let delay = vector(7)*0
  let stage = vector(7)*0
  let broken = 0
  let bit = 0
  while bit < 7
    let t_before = 2.99u + bit*4u
    let t_decide = 3.495u + bit*4u
    let t_read = 3.6u + bit*4u
    let t_late = 3.98u + bit*4u
    let held = 99
    let level = -9
    let level_late = 9
    let core_before = -9
    let core_decide = 9
    let after_latch = -99
    let stage_now = 99
    let vsd_p_now = -1
    let vsd_n_now = -1
    meas tran held find held_difference at=$&t_decide
    meas tran level find v(q) at=$&t_read
    meas tran level_late find v(q) at=$&t_late
    meas tran core_before find v(cap_b) at=$&t_before
    meas tran core_decide find v(cap_b) at=$&t_decide
    meas tran after_latch find held_difference at=$&t_read
    meas tran stage_now find stage_difference at=$&t_decide
    meas tran vsd_p_now find vsd_p at=$&t_decide
    meas tran vsd_n_now find vsd_n at=$&t_decide
    if abs(held) > 10
      let broken = 1
    end
    if level < -1
      let broken = 1
    end
    if abs(level - level_late) > 0.5*supply
      let broken = 1
    end
    let size[bit] = abs(held)
    let signed[bit] = held
    let stage[bit] = stage_now
    if held > 0
      let right[bit] = level gt 0.8*supply
    else
      let right[bit] = level lt 0.2*supply
    end

* enable step of one core alone
    if abs(core_decide - core_before) > 1
      let broken = 1
    end
    if runs = 0
      if abs(core_decide - core_before) > worst_core_step
        let worst_core_step = abs(core_decide - core_before)
      end
    end

* latch kickback onto the inputs
    if abs(after_latch - held) > worst_kickback
      let worst_kickback = abs(after_latch - held)
    end

* input pair headroom at 0.35 V
    if $common = 0.35
      if vsd_p_now < vsd or vsd < 0
        let vsd = vsd_p_now
      end
      if vsd_n_now < vsd
        let vsd = vsd_n_now
      end
    end

    let t_edge = 0
    let t_end = 1
    let area = -1
    meas tran t_edge when v(latch)=$&half rise=1 td=$&t_before
    let t_end = t_edge + 200n
    meas tran area integ v(q) from=$&t_edge to=$&t_end
    if held > 0
      let delay[bit] = 200n - area/supply
    else
      let delay[bit] = area/supply
    end
    if area < 0
      let broken = 1
    end
    let bit = bit + 1
  end

* smallest step with every step at least as large right
  let resolve = 1e6
  let bit = 0
  while bit < 7
    let good = 1
    let other = 0
    while other < 7
      if size[other] >= size[bit]*0.99
        if right[other] = 0
          let good = 0
        end
      end
      let other = other + 1
    end
    if good = 1
      if size[bit] < resolve
        let resolve = size[bit]
      end
    end
    let bit = bit + 1
  end
  if resolve < 1e6
    let resolve = resolve*1e6
  end
  if broken = 1
    let resolve = 1e6
  end
  if resolve > worst_resolve
    let worst_resolve = resolve
  end

* delay of the decisions at 19 uV and above
  let bit = 0
  while bit < 7
    if size[bit] >= 19u
      if delay[bit] > worst_delay
        let worst_delay = delay[bit]
      end
    end
    let bit = bit + 1
  end

* first-stage gain at 0.35 V, from the 1 mV bit against the +20 uV bit
  if $common = 0.35
    let gain = -(stage[0] - stage[2])/(signed[0] - signed[2])
    if broken = 1
      let gain = -1
    end
  end

* ENABLE STEP ON THE CONVERSION LOAD
* The eighth bit, with the share switch closed, at the corner's own V_B only. Leakage moves the
* shared node by tens of microvolts in 0.5 us at 125 C, so the drift over an equal window after
* the decision, scaled from 0.25 us, is taken out of each step. That window must find the
* preamp off and end before en and latch fall.
  if runs = 0
    let p_before = -9
    let p_decide = 9
    let n_before = -9
    let n_decide = 9
    let p_start = -9
    let p_end = 9
    let n_start = -9
    let n_end = 9
    let level_b = -1
    meas tran p_before find v(cap_a) at=30.99u
    meas tran p_decide find v(cap_a) at=31.495u
    meas tran n_before find v(cap_b) at=30.99u
    meas tran n_decide find v(cap_b) at=31.495u
    meas tran p_start find v(cap_a) at=31.7u
    meas tran p_end find v(cap_a) at=31.95u
    meas tran n_start find v(cap_b) at=31.7u
    meas tran n_end find v(cap_b) at=31.95u
    meas tran level_b find v(cap_b) at=30.99u
    let drift_current = 1
    let on_current = 0
    meas tran drift_current avg i(vsupply) from=31.7u to=31.95u
    meas tran on_current avg i(vsupply) from=31.2u to=31.45u
    let drift_p = (p_end - p_start)*0.505/0.25
    let drift_n = (n_end - n_start)*0.505/0.25
    let step_p = p_decide - p_before - drift_p
    let step_n = n_decide - n_before - drift_n
    let step = step_p - step_n
    if level_b > 0.1
      let step_lsb = abs(step)/(level_b*1.12e-4)
    end
    if abs(drift_current) > 0.1*abs(on_current)
      let step = 1
      let step_lsb = 1e3
    end
    if abs(step_p) > 1 or abs(step_n) > 1 or abs(drift_p) > 1 or abs(drift_n) > 1
      let step = 1
      let step_lsb = 1e3
    end
  end

* tail headroom, current while on and off, charge of one bit
* The preamp turns off on the latch edge, so 50 ns later the supply must be near its idle current.
  let tail = 0
  let current = 1
  let idle = -1
  let after = -1
  let charge = 1
  meas tran tail find tail_vds at=7.49u
  meas tran current avg i(vsupply) from=7u to=7.45u
  meas tran idle avg i(vsupply) from=5u to=6.5u
  meas tran after avg i(vsupply) from=7.55u to=7.65u
  meas tran charge integ i(vsupply) from=4u to=8u
  if current > -1n
    let worst_after = 1
  else
    if after/current > worst_after
      let worst_after = after/current
    end
  end
  if tail < worst_tail
    let worst_tail = tail
  end
  if -current > worst_current
    let worst_current = -current
  end
  if -idle > worst_idle
    let worst_idle = -idle
  end
  if -charge > worst_charge
    let worst_charge = -charge
  end
  let runs = runs + 1
end

* A missing run or reading must not pass.
if runs < 3
  let worst_resolve = 1e6
  let step = 1
  let step_lsb = 1e3
end

* PREAMP ENERGY
* Eleven comparisons a conversion, and the preamp off for the 10 us sample phase.
let energy = (11*worst_charge + worst_idle*10u)*supply
if worst_after > 0.1
  let energy = 1
end

echo "resolve_uv = $&worst_resolve"
let value = worst_delay*1e9
echo "t_q_ns = $&value"
let value = worst_tail*1e3
echo "tail_vds_mv = $&value"
let value = worst_current*1e6
echo "i_en_ua = $&value"
let value = worst_idle*1e9
echo "i_off_na = $&value"
let value = energy*1e9
echo "preamp_nj = $&value"
let value = worst_after*100
echo "after_latch_pct = $&value"
let value = worst_kickback*1e6
echo "kickback_uv = $&value"
let value = worst_core_step*1e6
echo "enable_step_core_uv = $&value"
let value = step_p*1e6
echo "enable_step_inp_uv = $&value"
let value = step_n*1e6
echo "enable_step_inn_uv = $&value"
let value = abs(step)*1e6
echo "enable_step_uv = $&value"
echo "enable_step_lsb = $&step_lsb"
let value = drift_p*1e6
echo "drift_inp_uv = $&value"
let value = drift_n*1e6
echo "drift_inn_uv = $&value"
echo "code = $full"
echo "range = $high_window"
let value = vsd*1e3
echo "vsd_mv = $&value"
let value = (vsd - 4*boltzmann_per_charge*kelvin)*1e3
if vsd < 0
  let value = -1e3
end
echo "vsd_margin_mv = $&value"
echo "gain1 = $&gain"
.endc
.end
