* detpair_dac: offset DAC transfer at the detector outputs, detector pair alone, dark

.include circuits/detpair.spice

* supplies and bias
.csparam supply={vdd}
vdd vdd 0 {vdd}
ibd ibd 0 10u

* dark inputs, both taps at the VGA output level behind the sense resistor
vtap tap 0 1.6
xrs tap tap_s 0 rppd w=2u l=6.2u b=0 m=1
xrr tap tap_r 0 rppd w=2u l=6.2u b=0 m=1

* code bits, full swing
vd4 dac4 0 0
vd3 dac3 0 0
vd2 dac2 0 0
vd1 dac1 0 0
vd0 dac0 0 0
vh half 0 0

xdet tap_s tap_r tapn_s tapn_r det_s det_r dac4 dac3 dac2 dac1 dac0 half ibd vdd 0 detpair

* hold capacitor returns, added last as in the channel benches
xrsn tap tapn_s 0 rppd w=2u l=6.2u b=0 m=1
xrrn tap tapn_r 0 rppd w=2u l=6.2u b=0 m=1

.control
set num_threads=1
save det_s det_r vdd

* one operating point a code, 0 to 31
let transfer = vector(32)
let high = supply
let code = 0
while code < 32
  let rest = code
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level = bit4*high
  alter vd4 dc = $&level
  let level = bit3*high
  alter vd3 dc = $&level
  let level = bit2*high
  alter vd2 dc = $&level
  let level = bit1*high
  alter vd1 dc = $&level
  let level = bit0*high
  alter vd0 dc = $&level
  op
  let transfer[code] = v(det_r) - v(det_s)
  let code = code + 1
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
let mid_mv = 1000*transfer[16]
let dnl_lsb = worst
echo "step_mv = $&step_mv"
echo "mid_offset_mv = $&mid_mv"
echo "dnl_lsb = $&dnl_lsb"
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
