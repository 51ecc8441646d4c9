* vga_bw: VGA gain law, bandwidth and response shape from in to op at gains 0.75, 1.07 and 1.39

.include circuits/vga.spice

vdd vdd 0 {vdd}

* bias currents and the steering reference
ib ib 0 10u
vmid mid 0 {0.55*vdd}
rmid mid vref 10k
vc vcs 0 {0.55*vdd}
rvc vcs vc 10k

* input through the TIA output impedance
vin src 0 dc 1.2 ac 1
rin src in 50

* The summing nodes are held at the subtractor's input level. With one VGA driven alone a
* real subtractor would carry the unbalanced current, which only a balanced channel avoids.
vsp sp 0 {0.52*vdd}
vsn sn 0 {0.52*vdd}

* detector tap on op
ctap op 0 0.3p

xdut in vc vref op on sp sn ib vdd 0 vga

.control
set num_threads=1

* supply and reference levels
op
let tmp = v(vdd)
set vtop = "$&tmp"
let tmp = v(mid)
set vmidv = "$&tmp"

* gain at the rails and at mid, 5 MHz
alter vc dc = 0
ac lin 1 5e6 5e6
let tmp = abs(v(op))
set glo = "$&tmp"
alter vc dc = $vtop
ac lin 1 5e6 5e6
let tmp = abs(v(op))
set ghi = "$&tmp"
alter vc dc = $vmidv
ac lin 1 5e6 5e6
let tmp = abs(v(op))
set gmid = "$&tmp"

* control voltage for each target gain by bisection, 16 steps, then the shape from 1 to
* 200 MHz in 1 MHz steps and the -3 dB bandwidth
set missed = 0
set kk = 0
foreach tg 0.75 1.07 1.39
  let kx = $kk + 1
  set kk = "$&kx"
  if $kk = 1
    set tag = g075
  end
  if $kk = 2
    set tag = g107
  end
  if $kk = 3
    set tag = g139
  end
  set lo = 0
  set hi = $vtop
  let n = 0
  repeat 16
    let vm = ($lo + $hi)/2
    set vmx = "$&vm"
    alter vc dc = $vmx
    ac lin 1 5e6 5e6
    let gm = abs(v(op))
    if gm < $tg
      set lo = $vmx
    else
      set hi = $vmx
    end
  end
  let vm = ($lo + $hi)/2
  set vcf = "$&vm"
  alter vc dc = $vcf
  ac lin 200 1e6 200e6
  set shape_$tag = $curplot
  ac dec 40 5e6 3e9
  let g = abs(v(op))
  let g5 = g[0]
  let lim = g5/sqrt(2)
  let f = real(frequency)
  let fbw = 0
  let pk = g5
  let npts = length(g)
  let i = 1
  while i < npts
    if g[i] > pk
      let pk = g[i]
    end
    if fbw = 0
      if g[i] < lim
        let fbw = f[i-1] + (f[i] - f[i-1])*(g[i-1] - lim)/(g[i-1] - g[i])
      end
    end
    let i = i + 1
  end
  * a search that missed its target gain reports zero bandwidth
  let vcr = $vcf
  if abs(g5 - $tg) > 0.01
    let fbw = 0
    let vcr = -1
    set missed = 1
  end
  let bwm = fbw/1e6
  let pkdb = 20*log10(pk/g5)
  echo "bw_mhz_$tag = $&bwm"
  echo "vc_$tag = $&vcr"
  echo "peak_db_$tag = $&pkdb"
end

* shape at 0.75 and 1.39 against 1.07, each relative to its own 1 MHz point
* Points 39, 99 and 199 are 40, 100 and 200 MHz. A missed gain reports 100 %.
setplot $shape_g107
let ref = v(op)/v(op)[0]
let low = ({$shape_g075}.v(op)/{$shape_g075}.v(op)[0])/ref
let high = ({$shape_g139}.v(op)/{$shape_g139}.v(op)[0])/ref
let dev_low = 100*(mag(low) - 1)
let dev_high = 100*(mag(high) - 1)
let deg_low = 180/pi*cph(low)
let deg_high = 180/pi*cph(high)
let worst = vecmax(abs(dev_low))
if vecmax(abs(dev_high)) > worst
  let worst = vecmax(abs(dev_high))
end
if $missed = 1
  let dev_low = 0*dev_low + 100
  let dev_high = 0*dev_high + 100
  let worst = 100
end
let s_g075_40m = dev_low[39]
echo "shape_g075_40mhz_pct = $&s_g075_40m"
let s_g075_100m = dev_low[99]
echo "shape_g075_100mhz_pct = $&s_g075_100m"
let s_g075_200m = dev_low[199]
echo "shape_g075_200mhz_pct = $&s_g075_200m"
let s_g139_40m = dev_high[39]
echo "shape_g139_40mhz_pct = $&s_g139_40m"
let s_g139_100m = dev_high[99]
echo "shape_g139_100mhz_pct = $&s_g139_100m"
let s_g139_200m = dev_high[199]
echo "shape_g139_200mhz_pct = $&s_g139_200m"
let p_g075_40m = deg_low[39]
echo "phase_g075_40mhz_deg = $&p_g075_40m"
let p_g075_100m = deg_low[99]
echo "phase_g075_100mhz_deg = $&p_g075_100m"
let p_g075_200m = deg_low[199]
echo "phase_g075_200mhz_deg = $&p_g075_200m"
let p_g139_40m = deg_high[39]
echo "phase_g139_40mhz_deg = $&p_g139_40m"
let p_g139_100m = deg_high[99]
echo "phase_g139_100mhz_deg = $&p_g139_100m"
let p_g139_200m = deg_high[199]
echo "phase_g139_200mhz_deg = $&p_g139_200m"
echo "shape_dev_pct = $&worst"

echo "gain_vmid = $gmid"
echo "gain_min = $glo"
echo "gain_max = $ghi"
.endc
.end
