comparator testbench: decisions on held inputs at three common modes
.param cm=0.6
.param step1=1m step2=-20u step3=20u step4=-10u step5=10u step6=-5u step7=5u

* SUPPLY
vsupply vdda 0 {vdd}

* CLOCKS
ven en_src 0 pulse(0 {vdd} 3u 1n 1n 0.999u 4u)
vlatch latch_src 0 pulse(0 {vdd} 3.5u 1n 1n 0.499u 4u)
ren en_src en 1k
rlatch latch_src latch 1k

* HELD INPUTS
* The hold capacitors float from 100 ns before en rises until 0.5 us into the next bit, as cap_a and cap_b do.
vdiff diff 0 pwl(0 {step1} 4.5u {step1} 4.6u {step2} 8.5u {step2} 8.6u {step3} 12.5u {step3} 12.6u {step4}
+ 16.5u {step4} 16.6u {step5} 20.5u {step5} 20.6u {step6} 24.5u {step6} 24.6u {step7})
bsourcep source_p 0 v={cm}+v(diff)/2
bsourcen source_n 0 v={cm}-v(diff)/2
vtrack track 0 pulse(1 0 2.9u 1n 1n 1.6u 4u)
sprep source_p rest_p track 0 precharge
sprecn source_n rest_n track 0 precharge
rprep rest_p inp 1k
rprecn rest_n inn 1k
.model precharge sw vt=0.5 vh=0.1 ron=1 roff=1e14
xcap_a inp 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4160 mult=4160
xcap_b inn 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4160 mult=4160

* The default truncation tolerance lets the latch regenerate from integration error at sub-millivolt inputs.
.option trtol=1

* DEVICE UNDER TEST
xdut vdda 0 inp inn en latch q comparator

* LOGIC LOAD
xloadn q_bar q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp q_bar q vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwire q 0 10f $ wire estimate to the SAR logic

.control
set num_threads=1
save v(vdda) v(latch) v(q) v(inp) v(inn) v(xdut.cs1) i(vsupply)
let worst_resolve = 0
let worst_delay = 0
let worst_vds = 10
let worst_current = 0
let worst_kick = 0
let worst_shift = 0
let worst_idle = 0
let runs = 0

* 0 keeps the deck's own cm
foreach common 0 0.35 0.8
  if $common > 0
    alterparam cm = $common
    reset
  end
  tran 0.5n 28u
  let held_difference = v(inp) - v(inn)
  let tail_vds = v(vdda) - v(xdut.cs1)

  let supply = 0
  meas tran supply find v(vdda) at=1u
  let half = supply/2

* decision per bit, read 100 ns after latch rises
  let right = vector(7)*0
  let size = vector(7)*0
  let delay = vector(7)*0
  let broken = 0
  let bit = 0
  while bit < 7
    let t_share = 2.995u + bit*4u
    let t_read = 3.6u + bit*4u
    let t_before = 3.499u + bit*4u
    let t_after = 3.6u + bit*4u
    let held = 99
    let level = -9
    let kick_before = 1
    let kick_after = -1
    meas tran held find held_difference at=$&t_share
    meas tran level find v(q) at=$&t_read
    meas tran kick_before find held_difference at=$&t_before
    meas tran kick_after find held_difference at=$&t_after
    if abs(held) > 10
      let broken = 1
    end
    if level < -1
      let broken = 1
    end
    let size[bit] = abs(held)
    if held > 0
      let right[bit] = level gt 0.8*supply
    else
      let right[bit] = level lt 0.2*supply
    end
    if abs(kick_after - kick_before) > worst_kick
      let worst_kick = abs(kick_after - kick_before)
    end
    let t_edge = 0
    let t_end = 1
    let area = -1
    meas tran t_edge when v(latch)=$&half rise=1 td=$&t_share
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

* delay of the two 20 uV decisions
  let bit = 1
  while bit < 3
    if delay[bit] > worst_delay
      let worst_delay = delay[bit]
    end
    let bit = bit + 1
  end

* tail headroom, current while enabled and idle, enable step on inn
  let vds = 0
  let current = -1
  let idle = -1
  let shift = 0
  let before_en = 9
  let before_latch = -9
  meas tran vds find tail_vds at=7.49u
  meas tran current avg i(vsupply) from=7u to=8u
  meas tran idle avg i(vsupply) from=5u to=6.5u
  meas tran before_en find v(inn) at=6.99u
  meas tran before_latch find v(inn) at=7.49u
  let shift = abs(before_latch - before_en)
  if vds < worst_vds
    let worst_vds = vds
  end
  if -current > worst_current
    let worst_current = -current
  end
  if -idle > worst_idle
    let worst_idle = -idle
  end
  if shift > worst_shift
    let worst_shift = shift
  end
  let runs = runs + 1
end

if runs < 3
  let worst_resolve = 1e6
end
echo "resolve_uv = $&worst_resolve"
let value = worst_delay*1e9
echo "t_q_ns = $&value"
let value = worst_vds*1e3
echo "tail_vds_mv = $&value"
let value = worst_current*1e6
echo "i_en_ua = $&value"
let value = worst_idle*1e9
echo "i_off_na = $&value"
let value = worst_kick*1e6
echo "kick_uv = $&value"
let value = worst_shift*1e3
echo "enable_shift_mv = $&value"
.endc
.end
