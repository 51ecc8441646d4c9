* kernbalance startup: supplies, bias and light ramp up together, loop held

.include benches/include/channel.inc
.include benches/include/photodiode.inc
.include benches/include/trim_idle.inc

* supplies and bias current ramp in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
ibias vdd ibias pwl(0 0 1u 20u)

* 100 uA of steady light in each input, on once the supply is up
vshape shape 0 1
venv_s env_s 0 pwl(0 0 1u 0 2u 0.1)
venv_r env_r 0 pwl(0 0 1u 0 2u 0.1)

vgain gain_src 0 pwl(0 0 1u {0.55*vdd})
vagc_hold agc_hold_src 0 pwl(0 0 1u {vdd_logic})
ragc_hold agc_hold_src agc_hold 500
vrange_hi range_hi_src 0 0
rrange_hi range_hi_src range_hi 500

* KLU runs this transient about 12 % faster than the default solver.
.option klu

.control
set num_threads=1
save v(xdut.vmid) v(xdut.tia_s) v(xdut.tia_r) v(xdut.op_s) v(xdut.op_r)
+ v(xdut.on_s) v(xdut.on_r) v(xdut.sum_p) v(xdut.sum_n) v(out_p) v(out_n)
+ v(xdut.xagc.det_s) v(xdut.xagc.det_r) v(xdut.vctl) v(in_sig) v(in_ref)
* A 20 ns maximum step stalled on the photodiode junction during the ramp
* at tt and at ff_cold, each at a different moment; 10 ns passes both.
tran 10n 60u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.vmid) v(xdut.tia_s) v(xdut.tia_r) v(xdut.op_s) v(xdut.op_r)
+ v(xdut.on_s) v(xdut.on_r) v(xdut.sum_p) v(xdut.sum_n) v(out_p) v(out_n)
+ v(xdut.xagc.det_s) v(xdut.xagc.det_r) v(xdut.vctl) v(in_sig) v(in_ref)
* CPU time of this run, for the CI table
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
