droop of the held cap_b with the preamp off, from core B's stop to bit 0's h5
.include $ROOT/cells/ammdiodethermal.spice
.include $ROOT/cells/logic_cosim.spice
.model logic_cosim_model d_cosim simulation="$ROOT/build/cosim/logic_cosim.so"
.param tpd=2u
.include $ROOT/benches/drive.inc

.control
set num_threads=1
save v(xdut.cap_b) v(xdut.run_b) v(xdut.run_a) v(xdut.cmp_en)
* A 10 ns maximum step keeps the co-simulated edges within 0.3 ns of their clock edge.
* With 50 ns steps run_a's edges came up to 4.3 ns late, and V_A moved by 150 uV from
* bit to bit at 125 C.
tran 20n 54u 0 10n

* WINDOW
* Both ends lie where the preamp is off, so the enable kick is not read as droop.
* The window opens 50 ns after run_b falls at e19 and closes as run_a falls in bit 0.
let t_stop = -1
let t_end = -1
let en_start = -1
let en_end = -1
meas tran t_stop when v(xdut.run_b)=0.8 fall=1
meas tran t_end when v(xdut.run_a)=0.8 fall=11
let t_start = t_stop + 50n
meas tran en_start find v(xdut.cmp_en) at=$&t_start
meas tran en_end find v(xdut.cmp_en) at=$&t_end
meas tran v_start find v(xdut.cap_b) at=$&t_start
meas tran v_end find v(xdut.cap_b) at=$&t_end
let hold_us = (t_end - t_start)*1e6
if t_stop < 0 or t_end < t_stop or en_start > 0.2 or en_end > 0.2
  let droop_uv = 1e6
else
  let droop_uv = abs(v_start - v_end)*1e6
end
echo "hold_us = $&hold_us"
echo "droop_uv = $&droop_uv"
.endc
.end
