* agcint_loop: loop gain of the integrator amplifier alone, integrating connection

.include circuits/agcint.spice

* supplies and bias
vdd vdd 0 {vdd}
ibi ibi 0 10u
xrm1 vdd vmid 0 rppd w=0.5u l=170u b=0 m=1
xrm2 vmid 0 0 rppd w=0.5u l=208u b=0 m=1
vgs gain_set 0 {0.55*vdd}

* dark detector outputs, 1.77 V at 3.3 V behind about 20k each
vdet det 0 {0.537*vdd}
xrs det det_s 0 rppd w=1u l=77u b=0 m=1
xrr det det_r 0 rppd w=1u l=77u b=0 m=1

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

* next stages
* The comparator tracks, so vint carries its 0.5 pF sample capacitor and its
* preamp gate (about 26 fF). The Reference VGA control gate hangs on vctl.
xcs vint 0 cap_cmim w=18.3u l=18.3u
xcp vint 0 cap_cmim w=4.2u l=4.2u
xcg vctl 0 cap_cmim w=8u l=8u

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
