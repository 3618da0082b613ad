power-down supply current after a conversion, clock running, gate view of the logic
.include $ROOT/cells/ammdiodethermal.spice
.include $ROOT/build/gates/ammdiodethermal_logic.spice
.param tpd=3u
.param tsleep=61u

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup VDD 0.5

* PINS
vclk clk_src 0 pulse(0 {vdd} 0.25u 1n 1n 0.499u 1u)
rclk clk_src clk 1k
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
rpd pd_src pd 1k

* HOST LOAD
cload9 code9 0 10f
cload8 code8 0 10f
cload7 code7 0 10f
cload6 code6 0 10f
cload5 code5 0 10f
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cload_range range 0 10f
cload_valid valid 0 10f

* GATE VIEW NUMERICS
* Gear, KLU and a 20 ns maximum step. With 50 ns steps and trap, flops of the gate view
* changed state on an edge before gclk had moved, and ss_cold gave a valid code at 33 us.
* Edge times and averaged currents need no more than a reltol of 1e-3.
.option reltol=1e-3 method=gear klu

xdut VDD 0 clk pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range valid ammdiodethermal

.control
set num_threads=1
save v(vsup) v(pd) v(valid) v(range) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(xdut.vdda_g) v(xdut.vddd_g) i(vsup)
tran 20n 76u 0 20n

let supply = -i(vsup)
let pd_norm = v(pd)/v(vsup)
let valid_norm = v(valid)/v(vsup)
let outputs = max(max(max(v(code9), v(code8)), max(v(code7), v(code6))), max(max(v(code5), v(code4)), max(v(code3), v(code2))))
let outputs = max(outputs, max(max(v(code1), v(code0)), max(v(range), v(valid))))
let rails = max(v(xdut.vdda_g), v(xdut.vddd_g))

* CONVERSION BEFORE POWER-DOWN
let t_valid = -1
let t_sleep = -1
meas tran t_valid when valid_norm=0.5 rise=last
meas tran t_sleep when pd_norm=0.5 rise=1

* RAIL FALL
* The window starts 5 us after pd rises, well past the clamps' discharge of the rails,
* and spans ten whole clock cycles.
meas tran peak max supply from=61u to=66u
meas tran idd avg supply from=66u to=76u
meas tran output_max max outputs from=66u to=76u
meas tran rail_max max rails from=66u to=76u
meas tran vdd_nom find v(vsup) at=75u

let idd_peak_ua = peak*1e6
let outputs_mv = output_max*1e3
let rails_mv = rail_max*1e3
if t_valid < 0 or t_sleep < t_valid or output_max > 0.1*vdd_nom
  let idd_ua = 1000
else
  let idd_ua = idd*1e6
end
echo "idd_ua = $&idd_ua"
echo "idd_peak_ua = $&idd_peak_ua"
echo "outputs_mv = $&outputs_mv"
echo "rails_mv = $&rails_mv"
.endc
.end
