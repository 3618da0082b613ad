supply energy of one conversion from power-down release, gate view of the logic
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
save v(vsup) v(pd) v(valid) v(xdut.cmp_latch) i(vsup)
tran 20n 64u 0 20n

let pd_norm = v(pd)/v(vsup)
let valid_norm = v(valid)/v(vsup)
let power = -v(vsup)*i(vsup)

* RELEASE TO VALID
let t_release = -1
let t_valid = -1
meas tran t_release when pd_norm=0.5 fall=1
meas tran t_valid when valid_norm=0.5 rise=last

* SEQUENCE CHECK
* A sequence that skips edges ends early and would pass on too little energy.
let points = length(valid_norm)
let latch_high = (v(xdut.cmp_latch)/v(vsup) gt 0.5)*(time lt t_valid)
let comparisons = mean((latch_high[1,points-1] - latch_high[0,points-2]) gt 0)*(points-1)

* SUPPLY ENERGY
* The window includes the charging of the gated rails and their decoupling. It ends at
* the last rise of valid, so a glitch on valid can't shorten it.
let energy = -1
if t_release > 0 and t_valid > t_release and abs(comparisons - 11) < 0.5
  meas tran energy integ power from=$&t_release to=$&t_valid
end

if energy < 0
  let conversion_nj = 1000
else
  let conversion_nj = energy*1e9
end
echo "conversion_nj = $&conversion_nj"
echo "comparisons = $&comparisons"
.endc
.end
