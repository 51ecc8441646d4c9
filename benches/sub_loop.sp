* sub_loop: subtractor differential and common-mode loop gain by double injection

.include circuits/vga.spice
.include circuits/subtractor.spice

vdd vdd 0 {vdd}

* bias currents and the steering reference
ibs ibs 0 10u
ib1 ib1 0 10u
ib2 ib2 0 10u
vmid mid 0 {0.55*vdd}
rmid mid vref 10k

* both VGAs as the real source, inputs held through the TIA output impedance
vin1 in1s 0 1.2
rin1 in1s in1 50
vin2 in2s 0 1.2
rin2 in2s in2 50
xsig in1 vref vref op1 on1 sp sn ib1 vdd 0 vga
xref in2 vref vref op2 on2 sn sp ib2 vdd 0 vga
ctap1 op1 0 0.3p
ctap2 op2 0 0.3p

* amplifier and feedback network, opened at the outputs
xamp sp sn ap an cmo ibs vdd 0 subtractor_amp
vap jp ap 0
vbp jp outp 0 ac 0
izp 0 jp 0 ac 0
van jn an 0
vbn jn outn 0 ac 0
izn 0 jn 0 ac 0
xfb outp outn sp sn cmo 0 subtractor_fb

* lock-in input
cl1 outp 0 1p
cl2 outn 0 1p

.control
set num_threads=1
op

* differential injection, voltage then current
alter @vbp[acmag] = 1
alter @vbn[acmag] = 1
alter @vbn[acphase] = 180
ac dec 40 1e5 3e9
let tv = -v(ap)/v(outp)
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 40 1e5 3e9
let ri = i(vap)/i(vbp)

* common-mode injection, voltage then current
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vbp[acmag] = 1
alter @vbn[acmag] = 1
alter @vbn[acphase] = 0
ac dec 40 1e5 3e9
let tv = -v(ap)/v(outp)
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 0
ac dec 40 1e5 3e9
let ri = i(vap)/i(vbp)

* The voltage ratio alone errs where the amplifier output impedance is not small against
* the feedback side, so both injections are combined: r = Za/Zb, T = (Tv - r)/(1 + r).
let rd = (1 + ac1.tv)/(1 + ac2.ri)
let tdm = (ac1.tv - rd)/(1 + rd)
let rc = (1 + ac3.tv)/(1 + ac4.ri)
let tcm = (ac3.tv - rc)/(1 + rc)
let f = real(frequency)
let npts = length(f)

* phase margin at the first unity crossing; no crossing reports zero
foreach mode 1 2
  if $mode = 1
    let t = tdm
  else
    let t = tcm
  end
  let m = abs(t)
  let ph = 180/pi*cph(t)
  let pm = 0
  let fc = 0
  let i = 1
  while i < npts
    if fc = 0
      if m[i] < 1
        if m[i-1] >= 1
          let a = (m[i-1] - 1)/(m[i-1] - m[i])
          let fc = f[i-1] + a*(f[i] - f[i-1])
          let pm = 180 + ph[i-1] + a*(ph[i] - ph[i-1])
        end
      end
    end
    let i = i + 1
  end
  let t0 = m[0]
  let fcm = fc/1e6
  if $mode = 1
    echo "pm_deg = $&pm"
    echo "loop_gain_dc = $&t0"
    echo "crossover_mhz = $&fcm"
  else
    echo "cm_pm_deg = $&pm"
    echo "cm_loop_gain_dc = $&t0"
    echo "cm_crossover_mhz = $&fcm"
  end
end
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
