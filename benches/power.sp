* kernbalance power: 1 us of pulses at 100 uA in both inputs, loop held

.include benches/include/channel.inc
.include benches/include/supplies.inc
.include benches/include/pulses.inc
.include benches/include/trim_idle.inc

venv_s env_s 0 0.1
venv_r env_r 0 0.1

vgain gain_src 0 {0.55*vdd}
vagc_hold agc_hold_src 0 {vdd_logic}
ragc_hold agc_hold_src agc_hold 500
vrange_hi range_hi_src 0 0
rrange_hi range_hi_src range_hi 500

* KLU runs this transient about 12 % faster than the default solver.
.option klu

.control
set num_threads=1
save i(vdd) i(vlogic) v(vdd) v(vdd_logic)
tran 0.5n 1u
meas tran ivdd avg i(vdd) from=0.2u to=1u
meas tran ilogic avg i(vlogic) from=0.2u to=1u
meas tran supply avg v(vdd) from=0.2u to=1u
meas tran logic avg v(vdd_logic) from=0.2u to=1u
* The photocurrent of both inputs (0.2 mA) is drawn from vdd by the TIAs
* and is not the channel's own power.
let power_mw = 1e3 * (-supply * (ivdd + 0.2e-3) - logic * ilogic)
echo "power_mw = $&power_mw"
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
