* vga_pulse: pulse top against the 1 MHz envelope at the VGA output, driven by the TIA

.include circuits/tia.spice
.include circuits/vga.spice
.include benches/include/pulses.inc

vdd vdd 0 {vdd}

* steering reference and summing nodes as in vga_bw
vmid mid 0 {0.55*vdd}
rmid mid vref 10k
vsp sp 0 {0.52*vdd}
vsn sn 0 {0.52*vdd}

* The envelope read 2.4 % low and the tops moved by 0.3 % between gains at the
* project's reltol of 1e-3, against 0.5 ns steps at 1e-4.
.option reltol=1e-4

* mean light with a 10 % tone at 1 MHz; the AC source sets the gains
vlevel level 0 dc 0.05 ac 0.001
benv env 0 v = v(level) * (1 + 0.1 * sin(2 * pi * 1e6 * time))

* range bit through the level shifter's output resistance
vrng rng_drive 0 0
rrng rng_drive rng 1k

* one photodiode, TIA and VGA for each gain, so all gains share one time grid
xpd_g070 in_g070 env shape photodiode
xtia_g070 in_g070 tia_g070 rng ib_tia_g070 vdd 0 tia
itia_g070 ib_tia_g070 0 10u
vc_g070 vcs_g070 0 {0.55*vdd}
rvc_g070 vcs_g070 vc_g070 10k
xvga_g070 tia_g070 vc_g070 vref op_g070 on_g070 sp sn ib_vga_g070 vdd 0 vga
ivga_g070 ib_vga_g070 0 10u
ctap_g070 op_g070 0 0.3p

xpd_g075 in_g075 env shape photodiode
xtia_g075 in_g075 tia_g075 rng ib_tia_g075 vdd 0 tia
itia_g075 ib_tia_g075 0 10u
vc_g075 vcs_g075 0 {0.55*vdd}
rvc_g075 vcs_g075 vc_g075 10k
xvga_g075 tia_g075 vc_g075 vref op_g075 on_g075 sp sn ib_vga_g075 vdd 0 vga
ivga_g075 ib_vga_g075 0 10u
ctap_g075 op_g075 0 0.3p

xpd_g107 in_g107 env shape photodiode
xtia_g107 in_g107 tia_g107 rng ib_tia_g107 vdd 0 tia
itia_g107 ib_tia_g107 0 10u
vc_g107 vcs_g107 0 {0.55*vdd}
rvc_g107 vcs_g107 vc_g107 10k
xvga_g107 tia_g107 vc_g107 vref op_g107 on_g107 sp sn ib_vga_g107 vdd 0 vga
ivga_g107 ib_vga_g107 0 10u
ctap_g107 op_g107 0 0.3p

xpd_g139 in_g139 env shape photodiode
xtia_g139 in_g139 tia_g139 rng ib_tia_g139 vdd 0 tia
itia_g139 ib_tia_g139 0 10u
vc_g139 vcs_g139 0 {0.55*vdd}
rvc_g139 vcs_g139 vc_g139 10k
xvga_g139 tia_g139 vc_g139 vref op_g139 on_g139 sp sn ib_vga_g139 vdd 0 vga
ivga_g139 ib_vga_g139 0 10u
ctap_g139 op_g139 0 0.3p

xpd_g150 in_g150 env shape photodiode
xtia_g150 in_g150 tia_g150 rng ib_tia_g150 vdd 0 tia
itia_g150 ib_tia_g150 0 10u
vc_g150 vcs_g150 0 {0.55*vdd}
rvc_g150 vcs_g150 vc_g150 10k
xvga_g150 tia_g150 vc_g150 vref op_g150 on_g150 sp sn ib_vga_g150 vdd 0 vga
ivga_g150 ib_vga_g150 0 10u
ctap_g150 op_g150 0 0.3p

.control
set num_threads=1
op
let tmp = v(vdd)
set vtop = "$&tmp"

* control voltage for each gain by bisection on the 5 MHz gain from the TIA output, 16 steps
set lo_g070 = 0
set hi_g070 = $vtop
set lo_g075 = 0
set hi_g075 = $vtop
set lo_g107 = 0
set hi_g107 = $vtop
set lo_g139 = 0
set hi_g139 = $vtop
set lo_g150 = 0
set hi_g150 = $vtop
repeat 16
  let vm = ($lo_g070 + $hi_g070)/2
  set vm_g070 = "$&vm"
  alter vc_g070 dc = $vm_g070
  let vm = ($lo_g075 + $hi_g075)/2
  set vm_g075 = "$&vm"
  alter vc_g075 dc = $vm_g075
  let vm = ($lo_g107 + $hi_g107)/2
  set vm_g107 = "$&vm"
  alter vc_g107 dc = $vm_g107
  let vm = ($lo_g139 + $hi_g139)/2
  set vm_g139 = "$&vm"
  alter vc_g139 dc = $vm_g139
  let vm = ($lo_g150 + $hi_g150)/2
  set vm_g150 = "$&vm"
  alter vc_g150 dc = $vm_g150
  ac lin 1 5e6 5e6
  let gain = mag(v(op_g070))/mag(v(tia_g070))
  if gain < 0.7
    set lo_g070 = $vm_g070
  else
    set hi_g070 = $vm_g070
  end
  let gain = mag(v(op_g075))/mag(v(tia_g075))
  if gain < 0.75
    set lo_g075 = $vm_g075
  else
    set hi_g075 = $vm_g075
  end
  let gain = mag(v(op_g107))/mag(v(tia_g107))
  if gain < 1.07
    set lo_g107 = $vm_g107
  else
    set hi_g107 = $vm_g107
  end
  let gain = mag(v(op_g139))/mag(v(tia_g139))
  if gain < 1.39
    set lo_g139 = $vm_g139
  else
    set hi_g139 = $vm_g139
  end
  let gain = mag(v(op_g150))/mag(v(tia_g150))
  if gain < 1.5
    set lo_g150 = $vm_g150
  else
    set hi_g150 = $vm_g150
  end
end

* final settings; a missed gain writes no waveforms, so the post script fails
let vm = ($lo_g070 + $hi_g070)/2
set vm_g070 = "$&vm"
alter vc_g070 dc = $vm_g070
let vm = ($lo_g075 + $hi_g075)/2
set vm_g075 = "$&vm"
alter vc_g075 dc = $vm_g075
let vm = ($lo_g107 + $hi_g107)/2
set vm_g107 = "$&vm"
alter vc_g107 dc = $vm_g107
let vm = ($lo_g139 + $hi_g139)/2
set vm_g139 = "$&vm"
alter vc_g139 dc = $vm_g139
let vm = ($lo_g150 + $hi_g150)/2
set vm_g150 = "$&vm"
alter vc_g150 dc = $vm_g150
ac lin 1 5e6 5e6
let gain = mag(v(op_g070))/mag(v(tia_g070))
echo "vc_g070 = $vm_g070"
echo "gain_g070 = $&gain"
let gain = mag(v(op_g075))/mag(v(tia_g075))
echo "vc_g075 = $vm_g075"
echo "gain_g075 = $&gain"
let gain = mag(v(op_g107))/mag(v(tia_g107))
echo "vc_g107 = $vm_g107"
echo "gain_g107 = $&gain"
let gain = mag(v(op_g139))/mag(v(tia_g139))
echo "vc_g139 = $vm_g139"
echo "gain_g139 = $&gain"
let gain = mag(v(op_g150))/mag(v(tia_g150))
echo "vc_g150 = $vm_g150"
echo "gain_g150 = $&gain"

set missed = 0
let gain = mag(v(op_g070))/mag(v(tia_g070))
if abs(gain - 0.7) > 0.01
  set missed = 1
end
let gain = mag(v(op_g075))/mag(v(tia_g075))
if abs(gain - 0.75) > 0.01
  set missed = 1
end
let gain = mag(v(op_g107))/mag(v(tia_g107))
if abs(gain - 1.07) > 0.01
  set missed = 1
end
let gain = mag(v(op_g139))/mag(v(tia_g139))
if abs(gain - 1.39) > 0.01
  set missed = 1
end
let gain = mag(v(op_g150))/mag(v(tia_g150))
if abs(gain - 1.5) > 0.01
  set missed = 1
end
if $missed = 1
  quit
end

* 50, 71 and 100 uA in both ranges, 4 us window after 0.25 us
set wr_singlescale
set wr_vecnames
option numdgt=9
save op_g070 op_g075 op_g107 op_g139 op_g150
set case = 0
foreach range 0 $vtop
  alter vrng dc = $range
  foreach level 0.05 0.071 0.1
    alter vlevel dc = $level
    let next = $case + 1
    set case = "$&next"
    tran 0.5n 4.25u 0 0.5n
    wrdata vga_pulse_case$case v(op_g070) v(op_g075) v(op_g107) v(op_g139) v(op_g150)
  end
end
.endc
.end
