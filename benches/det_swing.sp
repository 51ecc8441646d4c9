* det_swing: detector swing at the low level, both VGAs held at gain 1.07

.include benches/include/channel.inc
.include benches/include/supplies.inc
.include benches/include/pulses.inc
.include benches/include/trim_idle.inc

* photocurrent envelope
* Dark until 1 us, 45 uA mean in both inputs until 2.5 us, then 50 uA.
* Smooth steps (tanh, 50 ns) put no breakpoint on the solver. The second
* step gives the detector's gain against amplitude, which is what turns a
* detector offset into imbalance.
.param ton=1u tstep=2.5u low=0.045 level=0.05
.csparam low={low}
.csparam level={level}
benv_s env_s 0 v = {low} * 0.5 * (1 + tanh((time - {ton}) / 50n)) + ({level} - {low}) * 0.5 * (1 + tanh((time - {tstep}) / 50n))
benv_r env_r 0 v = {low} * 0.5 * (1 + tanh((time - {ton}) / 50n)) + ({level} - {low}) * 0.5 * (1 + tanh((time - {tstep}) / 50n))

* hold at gain_set = 0.55*vdd, low range
vgain gain_src 0 {0.55*vdd}
vagc_hold agc_hold_src 0 {vdd_logic}
ragc_hold agc_hold_src agc_hold 500
vrange_hi range_hi_src 0 0
rrange_hi range_hi_src range_hi 500

.control
set num_threads=1
save v(xdut.xagc.det_s) v(xdut.xagc.det_r) v(xdut.op_s) v(xdut.op_r) v(xdut.on_s) v(xdut.on_r)
tran 2n 3.5u

let det_s = v(xdut.xagc.det_s)
let det_r = v(xdut.xagc.det_r)

* figures that fail unless their measurement replaces them
let swing_s_mv = 0
let swing_r_mv = 0
let gain_s_mv = 0
let gain_r_mv = 0
let droop_s = 0
let droop_r = 0
let top_s_mv = 0
let top_r_mv = 0

* dark levels, then the pulsed levels over the last 0.5 us
meas tran dark_s avg det_s from=0.5u to=0.95u
meas tran dark_r avg det_r from=0.5u to=0.95u
meas tran lit_s avg det_s from=3u to=3.5u
meas tran lit_r avg det_r from=3u to=3.5u
let swing_s_mv = 1000*abs(lit_s - dark_s)
let swing_r_mv = 1000*abs(lit_r - dark_r)
let swing_diff_mv = swing_r_mv - swing_s_mv

* gain against amplitude, the output change for a relative change of one
meas tran low_s avg det_s from=2u to=2.5u
meas tran low_r avg det_r from=2u to=2.5u
let gain_s_mv = 1000*abs(lit_s - low_s)/ln(level/low)
let gain_r_mv = 1000*abs(lit_r - low_r)/ln(level/low)

* tap top above its mean, op and on
* Read on the solver's points, so a few mV low.
meas tran ops_max max v(xdut.op_s) from=3u to=3.5u
meas tran ops_avg avg v(xdut.op_s) from=3u to=3.5u
meas tran opr_max max v(xdut.op_r) from=3u to=3.5u
meas tran opr_avg avg v(xdut.op_r) from=3u to=3.5u
meas tran ons_min min v(xdut.on_s) from=3u to=3.5u
meas tran ons_avg avg v(xdut.on_s) from=3u to=3.5u
meas tran onr_min min v(xdut.on_r) from=3u to=3.5u
meas tran onr_avg avg v(xdut.on_r) from=3u to=3.5u
let top_s_mv = 1000*(ops_max - ops_avg)
let top_r_mv = 1000*(opr_max - opr_avg)
let valley_s_mv = 1000*(ons_avg - ons_min)
let valley_r_mv = 1000*(onr_avg - onr_min)

* droop between pulses
* Pulses start at 5 ns + k*25 ns. The slope is read from 16 to 24 ns into
* each of the last ten periods, where the follower is off.
let k = 0
while k < 10
  let t1 = 5n + (138 - k)*25n + 16n
  let t2 = t1 + 8n
  meas tran s1 find det_s at=$&t1
  meas tran s2 find det_s at=$&t2
  meas tran r1 find det_r at=$&t1
  meas tran r2 find det_r at=$&t2
  let droop_s = droop_s + abs(s2 - s1)/8n/10
  let droop_r = droop_r + abs(r2 - r1)/8n/10
  let k = k + 1
end
let droop_s = droop_s/1e6
let droop_r = droop_r/1e6

echo "swing_s_mv = $&swing_s_mv"
echo "swing_r_mv = $&swing_r_mv"
echo "swing_diff_mv = $&swing_diff_mv"
echo "gain_s_mv = $&gain_s_mv"
echo "gain_r_mv = $&gain_r_mv"
echo "droop_s_v_us = $&droop_s"
echo "droop_r_v_us = $&droop_r"
echo "dark_s_v = $&dark_s"
echo "dark_r_v = $&dark_r"
echo "top_s_mv = $&top_s_mv"
echo "top_r_mv = $&top_r_mv"
echo "valley_s_mv = $&valley_s_mv"
echo "valley_r_mv = $&valley_r_mv"
.endc
.end
