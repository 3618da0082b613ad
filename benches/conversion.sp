first conversion after power-up, co-simulated logic
.include $ROOT/cells/ammdiodethermal.spice
.include $ROOT/cells/logic_cosim.spice
.model logic_cosim_model d_cosim simulation="$ROOT/build/cosim/logic_cosim.so"
.param tpd=1u
.option klu
.include $ROOT/benches/drive.inc

.control
set num_threads=1
save v(valid) v(range) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.cap_a) v(xdut.cap_b) v(xdut.share) v(xdut.cmp_latch)
* A 10 ns maximum step keeps the co-simulated edges within 0.3 ns of their clock edge.
* With 50 ns steps run_a's edges came up to 4.3 ns late, and V_A moved by 150 uV from
* bit to bit at 125 C.
tran 20n 61u 0 10n

* FIRST RESULT
meas tran t_valid when v(valid)=0.8 rise=1
let t_early = t_valid + 3u
meas tran range_early find v(range) at=$&t_early
meas tran code9_early find v(code9) at=$&t_early
meas tran code0_early find v(code0) at=$&t_early
meas tran range find v(range) at=60.9u
meas tran code9 find v(code9) at=60.9u
meas tran code8 find v(code8) at=60.9u
meas tran code7 find v(code7) at=60.9u
meas tran code6 find v(code6) at=60.9u
meas tran code5 find v(code5) at=60.9u
meas tran code4 find v(code4) at=60.9u
meas tran code3 find v(code3) at=60.9u
meas tran code2 find v(code2) at=60.9u
meas tran code1 find v(code1) at=60.9u
meas tran code0 find v(code0) at=60.9u

* SAMPLED VOLTAGES
* Both are read in bit 0, 20 ns before its share switch closes, with the preamp still
* off. Read on the share edge itself, cap_a takes in part of the sharing step between
* two time points. At the latch cap_b also carries the preamp's enable step, which the
* comparator sees on both inputs and which is no part of V_B.
meas tran t_share when v(xdut.share)=0.8 rise=11
let t_sampled = t_share - 20n
meas tran v_a find v(xdut.cap_a) at=$&t_sampled
meas tran v_b find v(xdut.cap_b) at=$&t_sampled

let t_valid_us = t_valid*1e6
echo "t_valid_us = $&t_valid_us"
echo "range_early = $&range_early"
echo "code9_early = $&code9_early"
echo "code0_early = $&code0_early"
echo "range = $&range"
echo "code9 = $&code9"
echo "code8 = $&code8"
echo "code7 = $&code7"
echo "code6 = $&code6"
echo "code5 = $&code5"
echo "code4 = $&code4"
echo "code3 = $&code3"
echo "code2 = $&code2"
echo "code1 = $&code1"
echo "code0 = $&code0"
echo "v_a = $&v_a"
echo "v_b = $&v_b"

* TIME POINTS AND ITERATIONS
rusage totiter accept rejected
.endc
.end
