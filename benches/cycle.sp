wake, first conversion and power-down of the macro, gate view of the logic
.include $ROOT/cells/ammdiodethermal.spice
.include $ROOT/build/gates/ammdiodethermal_logic.spice
.param tpd=1u
.include $ROOT/benches/drive.inc
.param tsleep=54u

* GATE VIEW NUMERICS
* At reltol=1e-3 the kit cells lose flop states across clock edges and the sequence slips.
* reltol=1e-4 with gear keeps it exact at every corner, and the 10 ns maximum step keeps the
* code within one LSB of a run at reltol=1e-5.
.option reltol=1e-4 method=gear klu

.control
set num_threads=1
set numdgt=10
save v(vsup) i(vsup) v(clk) v(pd) v(valid) v(range) v(code9) v(code8) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.cmp_latch) v(xdut.run_a)
+ v(xdut.run_b) v(xdut.vdda_g) v(xdut.vddd_g)
tran 10n 59.1u 0 10n

let clock_level = v(clk)/v(vsup)
let pd_level = v(pd)/v(vsup)
let valid_level = v(valid)/v(vsup)
let latch_level = v(xdut.cmp_latch)/v(vsup)
let run_a_level = v(xdut.run_a)/v(vsup)
let run_b_level = v(xdut.run_b)/v(vsup)
let points = length(clock_level)

* RELEASE, FIRST CLOCK AND SLEEP
let t_release = -1
let t_clock = -1
let t_sleep = -1
meas tran t_release when pd_level=0.5 fall=1
meas tran t_sleep when pd_level=0.5 rise=1
if t_release > 0
  meas tran t_clock when clock_level=0.5 rise=1 from=$&t_release
end
let release_us = t_release*1e6
let clock_us = t_clock*1e6
let sleep_us = t_sleep*1e6
print release_us
print clock_us
print sleep_us

* EDGES
* Every crossing of half the supply is listed, glitches included, up to 40 a signal.
foreach name valid latch run_a run_b
  let high = {$name}_level gt 0.5
  let rises = floor(mean(high[1,points-1] gt high[0,points-2])*(points-1) + 0.5)
  let falls = floor(mean(high[0,points-2] gt high[1,points-1])*(points-1) + 0.5)
  let {$name}_rises = rises
  let {$name}_falls = falls
  print {$name}_rises
  print {$name}_falls
  let k = 1
  while k le rises and k le 40
    let edge = -1
    meas tran edge when {$name}_level=0.5 rise=$&k
    let {$name}_rise_$&k = edge*1e6
    print {$name}_rise_$&k
    let k = k + 1
  end
  let k = 1
  while k le falls and k le 40
    let edge = -1
    meas tran edge when {$name}_level=0.5 fall=$&k
    let {$name}_fall_$&k = edge*1e6
    print {$name}_fall_$&k
    let k = k + 1
  end
end

* RESULT
* The pins are read just before pd rises, while the isolation cells still pass them.
let t_read = t_sleep - 50n
if t_read < 0
  let t_read = 0
end
foreach pin code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range
  let level = -1
  meas tran level find v($pin) at=$&t_read
  echo "$pin = $&level"
end

* SUPPLY ENERGY FROM RELEASE TO THE FIRST VALID CODE
* The window includes the charging of the gated rails and their decoupling.
let power = -v(vsup)*i(vsup)
let energy = -1
let t_valid = -1
meas tran t_valid when valid_level=0.5 rise=1
if t_release > 0 and t_valid > t_release
  meas tran energy integ power from=$&t_release to=$&t_valid
end
let energy_j = energy
print energy_j

* POWER-DOWN CURRENT
* The rails fall through the clamps within about a microsecond. The average is taken over
* three whole clock periods from 2 us after pd rises, with the clock running.
let supply = -i(vsup)
let rails = max(v(xdut.vdda_g), v(xdut.vddd_g))
let pins = max(max(max(v(code9), v(code8)), max(v(code7), v(code6))), max(max(v(code5), v(code4)), max(v(code3), v(code2))))
let pins = max(pins, max(max(v(code1), v(code0)), max(v(range), v(valid))))
let fall_peak = -1
let idd = -1
let rail_max = -1
let pin_max = -1
let t_last = time[length(time) - 1]
let t_start = t_sleep + 2u
let t_end = t_start + 3u
if t_sleep > 0 and t_end <= t_last
  meas tran fall_peak max supply from=$&t_sleep to=$&t_start
  meas tran idd avg supply from=$&t_start to=$&t_end
  meas tran rail_max max rails from=$&t_start to=$&t_end
  meas tran pin_max max pins from=$&t_start to=$&t_end
end
let fall_peak_a = fall_peak
let idd_a = idd
let rail_max_v = rail_max
let pin_max_v = pin_max
print fall_peak_a
print idd_a
print rail_max_v
print pin_max_v
let vdd_v = mean(v(vsup))
print vdd_v
.endc
.end
