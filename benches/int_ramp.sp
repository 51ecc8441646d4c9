* int_ramp: integrator ramp rate for a fixed detector difference, lit taps, run mode

.include circuits/detpair.spice
.include circuits/agcint.spice
.include circuits/latchcomp.spice
.include circuits/vga.spice

* Each run starts vint at vstart with the taps at a top of top_v above their
* mean and the DAC at code, and reads the ramp from tread to tstop.
.param vstart={0.55*vdd} top_v=0.1 code=4 tread=0.8u tstop=1.8u
.csparam tread={tread}
.csparam tstop={tstop}

* supplies and bias
vdd vdd 0 {vdd}
ibd ibd 0 10u
ibi ibi 0 10u
ibc ibc 0 10u
ibv ibv 0 10u
xrm1 vdd vmid 0 rppd w=0.5u l=170u b=0 m=1
xrm2 vmid 0 0 rppd w=0.5u l=208u b=0 m=1
* C2 returns to vmid, which the bias block holds with 5 pF
xcm vmid 0 cap_cmim w=57.7u l=57.7u
vgs gain_set 0 {0.55*vdd}

* laser train through the TIA pole, scaled to a top of one above its mean
bshape shape 0 v = time < 5n ? 1 : (time - 5n - 25n * floor((time - 5n) / 25n) < 6n
+ ? 8.333333333 * sin(pi * (time - 5n - 25n * floor((time - 5n) / 25n)) / 6n) ^ 2 : 0)
rpole shape pulse 1k
cpole pulse 0 12.5p
bunit unit 0 v = (v(pulse) - 1) / 0.92

* VGA outputs about the summing node level, behind the sense resistors
btop_s src_s 0 v = {0.52*vdd} + {top_v} * v(unit)
btopn_s srcn_s 0 v = {0.52*vdd} - {top_v} * v(unit)
btop_r src_r 0 v = {0.52*vdd} + {top_v} * v(unit)
btopn_r srcn_r 0 v = {0.52*vdd} - {top_v} * v(unit)
xrs_s src_s tap_s 0 rppd w=4u l=6.5u b=0 m=1
xrsn_s srcn_s tapn_s 0 rppd w=4u l=6.5u b=0 m=1
xrs_r src_r tap_r 0 rppd w=4u l=6.5u b=0 m=1
xrsn_r srcn_r tapn_r 0 rppd w=4u l=6.5u b=0 m=1
xw_tap_s tap_s 0 cparasitic c=30f
xw_tapn_s tapn_s 0 cparasitic c=20f
xw_tap_r tap_r 0 cparasitic c=30f
xw_tapn_r tapn_r 0 cparasitic c=20f

* DAC code, away from the balance code for a fixed difference
bd4 dac4 0 v = {(floor(code / 16) - 2 * floor(code / 32)) * vdd}
bd3 dac3 0 v = {(floor(code / 8) - 2 * floor(code / 16)) * vdd}
bd2 dac2 0 v = {(floor(code / 4) - 2 * floor(code / 8)) * vdd}
bd1 dac1 0 v = {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
bd0 dac0 0 v = {(code - 2 * floor(code / 2)) * vdd}
vh half 0 0

* detectors and integrator in run mode, the comparator tracking
vrst rst 0 0
vhold hold 0 0
vtrim trim 0 0
xdet tap_s tap_r tapn_s tapn_r det_s det_r dac4 dac3 dac2 dac1 dac0 half ibd vdd 0 detpair
xint det_s det_r vint vint vn vctl gain_set vmid rst hold trim ibi vdd 0 agcint
vsmp smp 0 {vdd}
vstb stb 0 0
xcmp vint smp stb dec ibc vdd 0 latchcomp
xw_det_s det_s 0 cparasitic c=20f
xw_det_r det_r 0 cparasitic c=20f
xw_vint vint 0 cparasitic c=20f
xcg vctl 0 cap_cmim w=8u l=8u
.ic v(vint)={vstart}

* Reference VGA alone, to find the control levels of the loop's gains
vvin vsrc 0 dc 1.2 ac 1
rvin vsrc vin 50
vvsp vsp 0 {0.52*vdd}
vvsn vsn 0 {0.52*vdd}
vvc vcs 0 {0.55*vdd}
rvc vcs vcv 10k
rvr vmid vrefv 10k
xvga vin vcv vrefv vop von vsp vsn ibv vdd 0 vga
xw_vop vop 0 cap_cmim w=14u l=14u

.option klu

.control
set num_threads=1
save vdd vint vn det_s det_r xint.vp vop

* Control level of each gain, 16 bisection steps at 5 MHz. Values that
* outlive a plot are kept in variables, because each analysis makes a new
* plot and hides the vectors of the last one.
op
let tmp = v(vdd)
set vtop = "$&tmp"
set kk = 0
set missed = 0
foreach target 0.75 1.07 1.39
  set lo = 0
  set hi = $vtop
  repeat 16
    let vm = ($lo + $hi)/2
    set vmx = "$&vm"
    alter vvc dc = $vmx
    ac lin 1 5e6 5e6
    let gm = abs(v(vop))
    if gm < $target
      set lo = $vmx
    else
      set hi = $vmx
    end
    destroy
  end
  let vm = ($lo + $hi)/2
  alter vvc dc = $&vm
  ac lin 1 5e6 5e6
  if abs(abs(v(vop)) - $target) > 0.01
    set missed = 1
  end
  destroy
  let kx = $kk + 1
  set kk = "$&kx"
  set level_{$kk} = "$&vm"
end
echo "vc_g075_v = $level_1"
echo "vc_g107_v = $level_2"
echo "vc_g139_v = $level_3"

* ramps: low level at 0.75 and 1.07, high level at 1.07 and 1.39, each both ways
* The tops of 123 and 233 mV above the mean are the detector amplitudes at
* G = 1.07 for 50 uA in the low range and 200 uA in the high range.
set top_low = 0.123
set top_high = 0.233
set worst = 0
set best = 1e9
set kk = 0
foreach tag low_g075 low_g107 high_g107 high_g139
  let kx = $kk + 1
  set kk = "$&kx"
  set top = $top_low
  if $kk > 2
    set top = $top_high
  end
  set lev = $level_2
  if $kk = 1
    set lev = $level_1
  end
  if $kk = 4
    set lev = $level_3
  end

  * Codes 4 and 28 move det_r - det_s by about -15 and +15 mV. Each run
  * starts short of the level by its travel to the middle of the window,
  * which includes the jump of the first 0.2 us while the detectors light up.
  foreach cd 4 28
    if $cd = 4
      let tmp = $lev - 0.25
    else
      let tmp = $lev + 0.2
    end
    set vs = "$&tmp"
    alterparam code = $cd
    alterparam top_v = $top
    alterparam vstart = $vs
    reset
    tran 0.5n $&tstop
    let dsr = v(det_s) - v(det_r)
    let t1 = tread
    let t1e = tread + 100n
    let t2s = tstop - 100n
    let t2 = tstop
    meas tran va avg v(vint) from=$&t1 to=$&t1e
    meas tran vb avg v(vint) from=$&t2s to=$&t2
    meas tran dd avg dsr from=$&t1 to=$&t2
    meas tran vnn avg v(vn) from=$&t1 to=$&t2
    meas tran vpp avg v(xint.vp) from=$&t1 to=$&t2
    let rate = (vb - va)/(tstop - tread - 100n)
    let mid = (va + vb)/2
    let rate_v_us = rate/1e6
    let diff_mv = 1000*dd
    let input_mv = 1000*(vnn - vpp)
    let eff_ns = 1e9*dd/rate
    echo "vint_{$tag}_code{$cd}_v = $&mid"
    echo "rate_{$tag}_code{$cd}_v_us = $&rate_v_us"
    echo "diff_{$tag}_code{$cd}_mv = $&diff_mv"
    echo "input_diff_{$tag}_code{$cd}_mv = $&input_mv"
    echo "tau_{$tag}_code{$cd}_ns = $&eff_ns"
    set rate_{$cd} = "$&rate"
    set diff_{$cd} = "$&dd"
    destroy
  end

  * Both directions together remove what moves vint at a given code
  * besides the difference, such as the op amp's offset and the common
  * creep of the detectors, which still settle after the light came on.
  let tau = 0
  if abs($rate_4 - $rate_28) > 0
    let tau = ($diff_4 - $diff_28)/($rate_4 - $rate_28)
  end
  let tau_ns = tau*1e9
  echo "tau_{$tag}_ns = $&tau_ns"
  if tau > $worst
    set worst = "$&tau"
  end
  if tau < $best
    set best = "$&tau"
  end
end
let spread = 0
if $best > 0
  let spread = $worst/$best
end
let worst_ns = $worst*1e9
* a gain that the search missed leaves every level wrong
if $missed = 1
  let worst_ns = 1e9
  let spread = 1e9
end
echo "tau_worst_ns = $&worst_ns"
echo "tau_spread = $&spread"
.endc
.end
