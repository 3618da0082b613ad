wake-up from power-down to the first valid code, gate view of the logic
.include $ROOT/cells/ammdiodethermal.spice
.include $ROOT/build/gates/ammdiodethermal_logic.spice
.param tpd=3u
.include $ROOT/benches/drive.inc

* GATE VIEW NUMERICS
* Gear, KLU and a 20 ns maximum step. With 50 ns steps and trap, flops of the gate view
* changed state on an edge before gclk had moved, and ss_cold gave a valid code at 33 us.
* Edge times and averaged currents need no more than a reltol of 1e-3.
.option reltol=1e-3 method=gear klu

.control
set num_threads=1
save v(vsup) v(pd) v(valid) v(xdut.cmp_latch)
tran 20n 64u 0 20n

let pd_norm = v(pd)/v(vsup)
let valid_norm = v(valid)/v(vsup)

* RELEASE TO VALID
let t_release = -1
let t_valid = -1
meas tran t_release when pd_norm=0.5 fall=1
meas tran t_valid when valid_norm=0.5 rise=last

* SEQUENCE CHECK
* A glitch on valid, or a sequence that skips edges, hands the host a wrong code early.
* The code counts only after exactly one rise of valid and eleven comparisons.
let valid_high = valid_norm gt 0.5
let points = length(valid_high)
let valid_rises = mean((valid_high[1,points-1] - valid_high[0,points-2]) gt 0)*(points-1)
let latch_high = (v(xdut.cmp_latch)/v(vsup) gt 0.5)*(time lt t_valid)
let comparisons = mean((latch_high[1,points-1] - latch_high[0,points-2]) gt 0)*(points-1)

if t_release < 0 or t_valid < t_release or valid_rises > 1.5 or abs(comparisons - 11) > 0.5
  let wake_us = 1000
else
  let wake_us = (t_valid - t_release)*1e6
end
echo "wake_us = $&wake_us"
echo "valid_rises = $&valid_rises"
echo "comparisons = $&comparisons"
.endc
.end
