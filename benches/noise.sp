temperature-referred noise estimate from .noise, with sampled kT/C
.param tr=1n

* KLU gives wrong .noise results.
.option sparse

* SUPPLY AND LEVELS
vsupply vdda 0 {vdd}
vlow low_src 0 0
rlow low_src low 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vreference reference 0 dc 0 ac 1 $ input of every noise run, coupled to nothing
rreference reference 0 1k noisy=0
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg noisy=0

* DECAYS
vpre pre_src 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
rpre pre_src pre 1k
vrun_a run_a_src 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
rrun_a run_a_src run_a 1k
vrun_b run_b_src 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 9.5u {vdd} {9.5u+tr} 0)
rrun_b run_b_src run_b 1k
xpair vdda 0 pre run_a pre run_b cap_a cap_b sense_pair
xcomparator vdda 0 cap_a cap_b low low q comparator

* PRECHARGE STATE
xpair_pre vdda 0 high low high low cap_a_pre cap_b_pre sense_pair
xcomparator_pre vdda 0 cap_a_pre cap_b_pre low low q_pre comparator
iprobe 0 cap_a_pre dc 0 ac 1 $ reads C_S for the kT/C cross-check

* DECAY STATE
* Each node is first forced to its voltage at t1 or t2 through 1 Ohm to read the diode current.
* A current source then carries that current, and 1 GOhm without noise holds the operating point.
vdecay_a decay_a_src 0 0.6
rdecay_a decay_a_src cap_a_decay 1e9 noisy=0
idecay_a 0 cap_a_decay dc 0
vdecay_b decay_b_src 0 0.55
rdecay_b decay_b_src cap_b_decay 1e9 noisy=0
idecay_b 0 cap_b_decay dc 0
xpair_decay vdda 0 low high low high cap_a_decay cap_b_decay sense_pair
xcomparator_decay vdda 0 cap_a_decay cap_b_decay low low q_decay comparator

* SHARED STATE
* Every DAC group is selected, the largest capacitance on dac_top and so the largest switch noise on cap_a.
rshare_a decay_a_src cap_a_share 1e9 noisy=0
rshare_b decay_b_src cap_b_share 1e9 noisy=0
xpair_share vdda 0 low low low low cap_a_share cap_b_share sense_pair
xshare vdda 0 cap_a_share dac_top high tgate
xdac vdda 0 dac_top high high high high high high high high high high high low cdac
xcomparator_share vdda 0 cap_a_share cap_b_share high low q_share comparator

* ENABLED PREAMP
vinput_p input_p 0 dc 0.55 ac 1
vinput_n input_n 0 dc 0.55
xcomparator_on vdda 0 input_p input_n high low q_on comparator

* RESISTOR NOISE CHECK
xresistor resistor_check 0 0 sky130_fd_pr__res_high_po w=0.35 l=90
cresistor resistor_check 0 1p

.control
set num_threads=1
save v(cap_a) v(cap_b) v(temperature)
let boltzmann = 1.380649e-23

* CORNER TEMPERATURE
op
let corner = v(temperature)
set corner = "$&corner"
let kelvin = corner + 273.15
set kelvin = "$&kelvin"

* DECAYS AT THE CORNER AND 5 K EITHER SIDE
let t_cold = $corner - 5
let t_hot = $corner + 5
set t_cold = "$&t_cold"
set t_hot = "$&t_hot"
option temp=$t_cold
tran 2n 11u 0 10n
let v_a = -1
let v_b = -1
meas tran v_a find v(cap_a) at=3u
meas tran v_b find v(cap_b) at=10u
set v_a_cold = "$&v_a"
set v_b_cold = "$&v_b"
option temp=$t_hot
tran 2n 11u 0 10n
let v_a = -1
let v_b = -1
meas tran v_a find v(cap_a) at=3u
meas tran v_b find v(cap_b) at=10u
set v_a_hot = "$&v_a"
set v_b_hot = "$&v_b"
option temp=$corner
tran 2n 11u 0 10n
let v_a = -1
let v_b = -1
meas tran v_a find v(cap_a) at=3u
meas tran v_b find v(cap_b) at=10u
set v_a = "$&v_a"
set v_b = "$&v_b"

* SENSITIVITY OF THE COMPARATOR INPUT
let x = ($v_a - $v_b)/$v_a
set x = "$&x"
let sensitivity = abs((1 - x)*($v_a_hot - $v_a_cold)/10 - ($v_b_hot - $v_b_cold)/10)
set sensitivity = "$&sensitivity"

* OPERATING POINTS OF THE NOISE RUNS
* A save list leaves .noise with no output vectors, so it is dropped here.
delete all
alter vdecay_a dc = $v_a
alter vdecay_b dc = $v_b
alter vinput_p dc = $v_b
alter vinput_n dc = $v_b
alter rdecay_a = 1
alter rdecay_b = 1
op
let current_a = -i(vdecay_a)
let current_b = -i(vdecay_b)
alter idecay_a dc = $&current_a
alter idecay_b dc = $&current_b
alter rdecay_a = 1e9
alter rdecay_b = 1e9

* SAMPLED KT/C
let onoise_total = -1
noise v(cap_a_pre) vreference dec 10 1 100g
set ktc_a = "$&onoise_total"
let onoise_total = -1
noise v(cap_b_pre) vreference dec 10 1 100g
set ktc_b = "$&onoise_total"
* The shared node is integrated from 10 kHz, past its hold time. Below that the kit's pnp model gives
* its femtoampere reverse current AF = 1.3 flicker noise, which a 1 Hz limit would turn into
* hundreds of microvolts on a node that in fact drifts well under 1 uV over the 41 us hold.
let onoise_total = -1
noise v(cap_a_share) vreference dec 10 10k 100g
set ktc_share = "$&onoise_total"
ac lin 1 100meg 100meg
let capacitance = 1/(2*pi*100e6*abs(v(cap_a_pre)))
let ktc_check = sqrt(boltzmann*$kelvin/capacitance)
set ktc_check = "$&ktc_check"

* DECAY NOISE
let onoise_total = -1
noise v(cap_a_decay) vreference dec 10 1 100g
set decay_a = "$&onoise_total"
let onoise_total = -1
noise v(cap_b_decay) vreference dec 10 1 100g
set decay_b = "$&onoise_total"

* COMPARATOR NOISE
let onoise_total = -1
noise v(xcomparator_on.o2p,xcomparator_on.o2n) vreference dec 10 1 100g
set comparator_out = "$&onoise_total"
ac lin 1 1 1
let gain = abs(v(xcomparator_on.o2p) - v(xcomparator_on.o2n))
set gain = "$&gain"

* RESISTOR NOISE CHECK
let onoise_total = -1
noise v(resistor_check) vreference dec 10 1 100g
let ratio = onoise_total/sqrt(boltzmann*$kelvin/1e-12)
set resistor_ratio = "$&ratio"

* TOTAL
* The precharge switch models make a little less than thermal noise, so a core never counts below sqrt(kT/C).
* Noise at V_A reaches the comparator scaled by C_A over the shared capacitance, which is 1 - X at balance.
let ktc_core_a = max($ktc_a, $ktc_check)
let ktc_core_b = max($ktc_b, $ktc_check)
let ktc = sqrt(((1 - $x)*ktc_core_a)^2 + ktc_core_b^2 + $ktc_share^2)
let comparator = $comparator_out/$gain
let decay = sqrt(((1 - $x)*$decay_a)^2 + $decay_b^2)
let total = sqrt(ktc^2 + comparator^2 + decay^2)
let t_noise = total/$sensitivity

* A missing or doubtful part must not read as low noise.
let valid = 1
if $v_a_cold < 0
  let valid = 0
end
if $v_b_cold < 0
  let valid = 0
end
if $v_a_hot < 0
  let valid = 0
end
if $v_b_hot < 0
  let valid = 0
end
if $v_b < 0
  let valid = 0
end
if $ktc_a <= 0
  let valid = 0
end
if $ktc_b <= 0
  let valid = 0
end
if $ktc_share <= 0
  let valid = 0
end
if $decay_a <= 0
  let valid = 0
end
if $decay_b <= 0
  let valid = 0
end
if $comparator_out <= 0
  let valid = 0
end
if abs($ktc_a/$ktc_check - 1) > 0.2
  let valid = 0
end
if abs($resistor_ratio - 1) > 0.2
  let valid = 0
end
if $sensitivity < 1e-5
  let valid = 0
end
if valid = 0
  let t_noise = 1e3
end

let value = ktc*1e6
echo "ktc_uv = $&value"
let value = $ktc_a*1e6
echo "ktc_core_uv = $&value"
let value = $ktc_check*1e6
echo "ktc_check_uv = $&value"
let value = $ktc_share*1e6
echo "ktc_share_uv = $&value"
let value = comparator*1e6
echo "comparator_uv = $&value"
let value = decay*1e6
echo "decay_uv = $&value"
let value = total*1e6
echo "total_uv = $&value"
let value = $sensitivity*1e3
echo "sens_mv_per_k = $&value"
echo "resistor_noise_ratio = $resistor_ratio"
echo "t_noise_c = $&t_noise"
.endc
.end
