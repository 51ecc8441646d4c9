* tia loop gain with the photodiode and the VGA input load

.include circuits/bias.spice
.include circuits/tia.spice
.include benches/include/pulses.inc

* supplies and bias
vdd vdd 0 {vdd}
iref 0 ibias 20u
xbias ibias vmid ib_tia vdd vdd vdd vdd vdd vdd vdd vdd 0 bias

* photodiode, 100 uA in the low range and 200 uA in the high range
.param photo_ma=0.1 range_hi=0
venv env 0 {photo_ma}
xpd in env shape photodiode

* range bit through the level shifter's output resistance
vrng rng_drive 0 {range_hi*vdd}
rrng rng_drive rng 1k

xtia in out rng ib_tia vdd 0 tia

* VGA input load
xload out 0 cap_cmim w=25.8u l=25.8u
xwire out 0 cparasitic c=20f

* test currents for the two-port loop gain
iin 0 in dc 0 ac 0
iout 0 out dc 0 ac 0

.control
set num_threads=1
save in out inoise_spectrum onoise_spectrum

* The loop closes inside the cell, so we take it from the node admittance
* matrix M = Z^-1 seen at in and out with the photodiode and the load in place.
* T is the return ratio of the non-reciprocal part of M,
* T = -m12 (m21 - m12) / (m11 m22 - m12^2), which gives 1 + T = det(M) / det(M
* with m21 = m12). It matches a Middlebrook injection at out, made on a copy
* of the cell with the feedback network split off.
foreach range 0 1
  if $range > 0
    alterparam photo_ma = 0.2
    alterparam range_hi = 1
    reset
  end

  alter iin ac = 1
  alter iout ac = 0
  ac dec 20 1k 10g
  set first = $curplot
  alter iin ac = 0
  alter iout ac = 1
  ac dec 20 1k 10g

  let z11 = {$first}.v(in)
  let z21 = {$first}.v(out)
  let z12 = v(in)
  let z22 = v(out)
  let det = z11*z22 - z12*z21
  let m11 = z22/det
  let m22 = z11/det
  let m12 = -z12/det
  let m21 = -z21/det
  let loop = -m12*(m21 - m12)/(m11*m22 - m12*m12)
  let loop_mag = mag(loop)
  let loop_ph = 180/pi*cph(loop)
  let gain = mag(m21/m22)

  let ugf_hz = -1
  let phase_at_ugf_deg = -180
  meas ac ugf_hz when loop_mag=1 fall=1
  meas ac phase_at_ugf_deg find loop_ph when loop_mag=1 fall=1
  meas ac loop_gain_5mhz find loop_mag at=5e6
  meas ac open_loop_gain find gain at=1e6
  if ugf_hz > 0
    let pm = 180 + phase_at_ugf_deg
  else
    let pm = 0
  end
  let ugf_mhz = ugf_hz/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"

  * input noise at 5 MHz in the low range
  if $range = 0
    noise v(out) iin lin 1 5meg 5meg 1
    let in_pa = inoise_spectrum*1e12
    echo "in_pa = $&in_pa"
  end
end
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
