droop of the held cap_b over one conversion
.include $ROOT/cells/ammdiodethermal.spice
.include $ROOT/cells/logic_cosim.spice
.model logic_cosim_model d_cosim simulation="$ROOT/build/cosim/logic_cosim.so"
.param tpd=2u
.include $ROOT/benches/drive.inc

.control
set num_threads=1
save v(xdut.cap_b) v(xdut.cmp_latch) v(xdut.run_b)
tran 20n 56u 0 50n

* B stops at e19; the range latch follows, the last bit latches 40 us later
meas tran t_stop when v(xdut.run_b)=0.8 fall=1
meas tran t_last when v(xdut.cmp_latch)=0.8 rise=11
meas tran v_start find v(xdut.cap_b) when v(xdut.cmp_latch)=0.8 rise=1
meas tran v_end find v(xdut.cap_b) at=$&t_last
let hold_us = (t_last - t_stop)*1e6
let droop_uv = abs(v_start - v_end)*1e6
echo "hold_us = $&hold_us"
echo "droop_uv = $&droop_uv"
.endc
.end
