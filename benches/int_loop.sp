* int_loop: loop gain of the AGC integrator amplifier, integrating connection

.include circuits/detpair.spice
.include circuits/agcint.spice
.include circuits/latchcomp.spice

* supplies and bias
vdd vdd 0 {vdd}
ibd ibd 0 10u
ibi ibi 0 10u
ibc ibc 0 10u
xrm1 vdd vmid 0 rppd w=0.5u l=170u b=0 m=1
xrm2 vmid 0 0 rppd w=0.5u l=208u b=0 m=1
vgs gain_set 0 {0.55*vdd}

* dark detectors at the mid code
vtap tap 0 1.6
xrs tap tap_s 0 rppd w=2u l=6.2u b=0 m=1
xrr tap tap_r 0 rppd w=2u l=6.2u b=0 m=1
vd4 dac4 0 {vdd}
vd3 dac3 0 0
vd2 dac2 0 0
vd1 dac1 0 0
vd0 dac0 0 0
vh half 0 0
xdet tap_s tap_r tapn_s tapn_r det_s det_r dac4 dac3 dac2 dac1 dac0 half ibd vdd 0 detpair

* integrator in run mode, loop opened between vo and vint
* The inductor closes the loop at DC only, so the operating point is defined
* while every analysed frequency sees the integrating connection.
vrst rst 0 0
vhold hold 0 0
vtrim trim 0 0
xint det_s det_r vo vint vn vctl gain_set vmid rst hold trim ibi vdd 0 agcint
vinj vo vint dc 0 ac 0
iinj 0 vint dc 0 ac 0
ldc vint vn 1e6

* next stages: comparator tracking (its heavier load), Reference VGA control gate
vsmp smp 0 {vdd}
vstb stb 0 0
xcmp vint smp stb dec ibc vdd 0 latchcomp
xcg vctl 0 cap_cmim w=8u l=8u

* hold capacitor returns, added last so that every other device keeps its mismatch draw
xrsn tap tapn_s 0 rppd w=2u l=6.2u b=0 m=1
xrrn tap tapn_r 0 rppd w=2u l=6.2u b=0 m=1

.control
set num_threads=1
save vint vo vinj#branch
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1k 1g
let vy = v(vint)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let ix = i(vinj)

* Tian's method: voltage and current return ratios combined
let tv = -(ac1.vy + 1)/ac1.vy
let ti = -ix/(1 + ix)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let pm = 180 + 180/pi*cph(t)
let fc = 0
let pm_at = -180
meas ac fc when tdb=0 fall=1
meas ac pm_at find pm when tdb=0 fall=1
let fc_mhz = fc/1e6
echo "pm_deg = $&pm_at"
echo "fc_mhz = $&fc_mhz"
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
