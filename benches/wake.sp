wake-up from power-down to the first valid code, gate view of the logic
.include $ROOT/cells/ammdiodethermal.spice
.include $ROOT/build/gates/ammdiodethermal_logic.spice
.param tpd=3u
.include $ROOT/benches/drive.inc

.control
set num_threads=1
save v(vsup) v(pd) v(valid)
tran 20n 64u 0 50n

let pd_norm = v(pd)/v(vsup)
let valid_norm = v(valid)/v(vsup)

* RELEASE TO VALID
let t_release = -1
let t_valid = -1
meas tran t_release when pd_norm=0.5 fall=1
meas tran t_valid when valid_norm=0.5 rise=1

if t_release < 0 or t_valid < t_release
  let wake_us = 1000
else
  let wake_us = (t_valid - t_release)*1e6
end
echo "wake_us = $&wake_us"
.endc
.end
