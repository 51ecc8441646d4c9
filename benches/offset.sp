* offset: detector and integrator offset, the offset DAC and the trim search, dark

.include circuits/detpair.spice
.include circuits/agcint.spice
.include circuits/latchcomp.spice
.include circuits/lvlshift.spice
.include circuits/trim_logic.spice

.param tstep=1u tsweep=0.875u ttrim=33.4u thold=80.8u
.csparam tstep={tstep}
.csparam tsweep={tsweep}
.csparam ttrim={ttrim}
.csparam thold={thold}

* supplies and bias
vdd vdd 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
ibd ibd 0 10u
ibi ibi 0 10u
ibc ibc 0 10u
xrm1 vdd vmid 0 rppd w=0.5u l=170u b=0 m=1
xrm2 vmid 0 0 rppd w=0.5u l=208u b=0 m=1
vgs gain_set 0 {0.55*vdd}

* dark inputs
* Both taps sit at the VGA output level behind about 800 ohm, the sense
* resistor as seen from the detector.
vtap tap 0 1.6
xrs tap tap_s 0 rppd w=2u l=6.2u b=0 m=1
xrr tap tap_r 0 rppd w=2u l=6.2u b=0 m=1

* channel under test
xdet tap_s tap_r tapn_s tapn_r det_s det_r h_dac4 h_dac3 h_dac2 h_dac1 h_dac0 h_half ibd vdd 0 detpair
xint det_s det_r vint vint int_vn vctl gain_set vmid h_rst h_hold h_trim ibi vdd 0 agcint
xcmp vint h_rst h_stb h_dec ibc vdd 0 latchcomp
xls l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_half l_rst l_stb l_trim l_hold l_rng
+ h_dac4 h_dac3 h_dac2 h_dac1 h_dac0 h_half h_rst h_stb h_trim h_hold h_rng h_dec l_dec
+ vdd vdd_logic 0 lvlshift
xsar clk rst_n trim_start ci4 ci3 ci2 ci1 ci0 code_load l_dec
+ l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_half l_rst l_stb l_trim trim_done trim_error tc4 tc3 tc2 tc1 tc0
+ vdd_logic 0 trim_logic

* The comparator's sample node floats until the first reset, which the
* operating point cannot solve; start it at vmid.
.ic v(xcmp.vs)={0.55*vdd}

* loads of the nets that leave this bench
xcg vctl 0 cap_cmim w=8u l=8u
xwr h_rng 0 cparasitic c=20f
xwd trim_done 0 cparasitic c=20f
xwe trim_error 0 cparasitic c=20f

* logic stimulus, 1.2 V behind 1k
* The clock has smooth 1 ns edges, and every logic input is driven through
* an ideal 1k. A pulse source puts two breakpoints on every edge and a kit
* resistor adds a capacitance whose truncation error limits every step;
* either alone breaks the CPU budget. The bridge has one threshold, and the
* 45 ns maximum step lands at least once in every 50 ns half period, so the
* RTL sees every edge, late by up to one step.
* During the sweep the clock gives only one pulse per code, 100 ns after
* code_in moves, because each edge through the bridge costs several Newton
* iterations and the logic has nothing else to do then.
.param tend={tsweep+32*tstep}
bclk clk_s 0 v={vdd_logic*(0.25*(2-tanh((time-tsweep)/1n)+tanh((time-tend)/1n))*(1+tanh(30*sin(2*pi*10meg*time)))
+ + 0.125*(1+tanh((time-tsweep)/1n))*(1-tanh((time-tend)/1n))*(1+tanh(250*(cos(2*pi*(time-tsweep-0.125u)/tstep)-cos(pi*50n/tstep)))))}
* hold keeps the integrator in reset through the sweep, and once more after
* the trim before the last ramp
vrst rst_n_s 0 pwl(0 0 0.1u 0 0.1002u {vdd_logic})
vstart start_s 0 pwl(0 0 {ttrim} 0 {ttrim+0.2n} {vdd_logic} {ttrim+0.5u} {vdd_logic} {ttrim+0.5u+0.2n} 0)
vload load_s 0 pwl(0 0 0.15u 0 0.1502u {vdd_logic} {tsweep+32*tstep} {vdd_logic} {tsweep+32*tstep+0.2n} 0)
vhold hold_s 0 pwl(0 {vdd_logic} {ttrim-0.4u} {vdd_logic} {ttrim-0.4u+0.2n} 0
+ {thold} 0 {thold+0.2n} {vdd_logic} {thold+0.4u} {vdd_logic} {thold+0.4u+0.2n} 0)
vrng rng_s 0 0

* code_in counts up through all 32 codes, one every tstep
* Smooth steps without breakpoints, each halfway between two clock edges.
.param sharpness=100
bci0 ci0_s 0 v={vdd_logic*0.25*(1+tanh((time-tsweep)/1n))*(1-tanh((time-tend)/1n))*0.5*(1-tanh(sharpness*sin(pi*(time-tsweep)/tstep)))}
bci1 ci1_s 0 v={vdd_logic*0.25*(1+tanh((time-tsweep)/1n))*(1-tanh((time-tend)/1n))*0.5*(1-tanh(sharpness*sin(pi*(time-tsweep)/(2*tstep))))}
bci2 ci2_s 0 v={vdd_logic*0.25*(1+tanh((time-tsweep)/1n))*(1-tanh((time-tend)/1n))*0.5*(1-tanh(sharpness*sin(pi*(time-tsweep)/(4*tstep))))}
bci3 ci3_s 0 v={vdd_logic*0.25*(1+tanh((time-tsweep)/1n))*(1-tanh((time-tend)/1n))*0.5*(1-tanh(sharpness*sin(pi*(time-tsweep)/(8*tstep))))}
bci4 ci4_s 0 v={vdd_logic*0.25*(1+tanh((time-tsweep)/1n))*(1-tanh((time-tend)/1n))*0.5*(1-tanh(sharpness*sin(pi*(time-tsweep)/(16*tstep))))}

rclk clk_s clk 1k
rrst rst_n_s rst_n 1k
rstart start_s trim_start 1k
rload load_s code_load 1k
rhold hold_s l_hold 1k
rrng rng_s l_rng 1k
rci0 ci0_s ci0 1k
rci1 ci1_s ci1 1k
rci2 ci2_s ci2 1k
rci3 ci3_s ci3 1k
rci4 ci4_s ci4 1k

* hold capacitor returns, added last so that every other device keeps its mismatch draw
xrsn tap tapn_s 0 rppd w=2u l=6.2u b=0 m=1
xrrn tap tapn_r 0 rppd w=2u l=6.2u b=0 m=1

* KLU runs this transient about 12 % faster than the default solver.
.option klu

.control
set num_threads=1
* XSPICE drops trtol to 1 in a mixed deck; keep the analog default instead.
set xtrtol=7
save vdd vdd_logic det_s det_r vint h_rst h_dac4 h_dac3 h_dac2 h_dac1 h_dac0 tc4 tc3 tc2 tc1 tc0 trim_error trim_done
tran 45n 82.3u

let vdiff = v(det_r) - v(det_s)
let vh = 0.5*v(vdd_logic)[0]
let vdd_half = 0.5*v(vdd)[0]

* figures that fail unless the run gets far enough to replace them
let before_mv = 99
let after_mv = 99
let step_mv = 0
let dnl_lsb = 99
let code_found = -1
let error_found = -1

* DAC transfer, read in hold, whose reset leaves det_r unloaded
* A code change kicks the detector gates through the wiring on the unit
* drains, and the kick takes about 0.5 us to fall under 0.01 mV in the drawn
* pair, so each code is held 1 us and read over its last 0.4 us.
let transfer = vector(32)
let k = 0
while k < 32
  let t1 = tsweep + (k + 1)*tstep - 0.4u
  let t2 = tsweep + (k + 1)*tstep
  meas tran dk avg vdiff from=$&t1 to=$&t2
  let transfer[k] = dk
  let k = k + 1
end
let step = (transfer[31] - transfer[0])/31
let worst = 0
let k = 0
while k < 31
  let dnl = abs((transfer[k + 1] - transfer[k])/step - 1)
  if dnl gt worst
    let worst = dnl
  end
  let k = k + 1
end
let step_mv = 1000*step
let dnl_lsb = worst

* search windows: ramp of vint after each reset against the DAC state
* The half step is on in every window, so the ramps fit r = a + b*T(code)
* and vanish at T = X, which is the null with the half step on.
let wt = vector(5)
let wr = vector(5)
let found = 0
let k = 0
while k < 5
  let n = k + 1
  let tw = 0
  meas tran tw when v(h_rst)=$&vdd_half fall=$&n td=$&ttrim
  if tw gt ttrim
    let t1 = tw + 0.2u
    let t2 = tw + 1u
    meas tran r1 find v(vint) at=$&t1
    meas tran r2 find v(vint) at=$&t2
    meas tran b4 find v(h_dac4) at=$&t1
    meas tran b3 find v(h_dac3) at=$&t1
    meas tran b2 find v(h_dac2) at=$&t1
    meas tran b1 find v(h_dac1) at=$&t1
    meas tran b0 find v(h_dac0) at=$&t1
    let code = 16*(b4 gt vdd_half) + 8*(b3 gt vdd_half) + 4*(b2 gt vdd_half) + 2*(b1 gt vdd_half) + (b0 gt vdd_half)
    let wt[k] = transfer[code]
    let wr[k] = (r2 - r1)/0.8u
    let found = found + 1
  end
  let k = k + 1
end
let mt = mean(wt)
let mr = mean(wr)
let slope = mean((wt - mt)*(wr - mr))/mean((wt - mt)*(wt - mt))
let null_h = mt - mr/slope

* trimmed code, then its own ramp with the half step off
let t1 = thold - 0.2u
meas tran c4 find v(tc4) at=$&t1
meas tran c3 find v(tc3) at=$&t1
meas tran c2 find v(tc2) at=$&t1
meas tran c1 find v(tc1) at=$&t1
meas tran c0 find v(tc0) at=$&t1
meas tran cdone find v(trim_done) at=$&t1
meas tran cerr find v(trim_error) at=$&t1
let t1 = thold + 0.6u
let t2 = thold + 1.4u
meas tran vb1 find v(vint) at=$&t1
meas tran vb2 find v(vint) at=$&t2
let ramp_c = (vb2 - vb1)/0.8u

if (cdone gt vh) & (found eq 5)
  let code_found = 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
  let error_found = cerr gt vh
  let before_mv = 1000*abs(null_h - transfer[16])
  let after_mv = 1000*abs(ramp_c/slope)
end

let tau_ns = -1e9/slope
echo "before_mv = $&before_mv"
echo "after_mv = $&after_mv"
echo "step_mv = $&step_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "trim_code = $&code_found"
echo "trim_error = $&error_found"
echo "tau_ns = $&tau_ns"
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
