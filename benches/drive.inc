* SUPPLY
vsup vsup 0 {vdd}
rsup vsup VDD 0.5

* PINS
* pd falls at tpd, which every deck sets, and rises again at tsleep. The default keeps
* the macro awake, and a deck that powers it down sets tsleep after this file.
.param tsleep=1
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

xdut VDD 0 clk pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range valid ammdiodethermal
