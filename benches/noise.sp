* kernbalance noise: hold at balance, low range

.include benches/include/channel.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc
.include benches/include/trim_idle.inc

* 50 uA of steady light in each input
vshape shape 0 1
venv_s env_s 0 0.05
venv_r env_r 0 0.05

* hold at the Signal gain, low range
vgain gain_src 0 {0.55*vdd}
vagc_hold agc_hold_src 0 {vdd_logic}
ragc_hold agc_hold_src agc_hold 500
vrange_hi range_hi_src 0 0
rrange_hi range_hi_src range_hi 500

* test current into the Signal input
iin 0 in_sig dc 0 ac 1

.control
set num_threads=1
noise v(out_p, out_n) iin lin 3 4.9meg 5.1meg
setplot noise1
* the middle point is 5 MHz
let in_pa = inoise_spectrum[1] * 1e12
let out_nv = onoise_spectrum[1] * 1e9
echo "in_pa = $&in_pa"
echo "out_nv = $&out_nv"
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
