* kernbalance noise spectrum: hold at balance, low range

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
noise v(out_p, out_n) iin dec 10 100k 100meg
setplot noise1
let in_pa_rthz = inoise_spectrum * 1e12
let out_nv_rthz = onoise_spectrum * 1e9
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata noise_spectrum.txt in_pa_rthz out_nv_rthz

* 5 MHz falls between two points of the sweep, so we interpolate on log frequency
let below = frequency lt 5meg
let k = mean(below) * length(below) - 1
let weight = (log10(5meg) - log10(frequency[k])) / (log10(frequency[k+1]) - log10(frequency[k]))
let in_pa_5mhz = in_pa_rthz[k] * (1 - weight) + in_pa_rthz[k+1] * weight
echo "in_pa_5mhz = $&in_pa_5mhz"
.endc
.end
