* tia at 200 uA mean in the high range, output devices through the pulses

.include circuits/bias.spice
.include circuits/tia.spice
.include benches/include/pulses.inc

* supplies and bias
vdd vdd 0 {vdd}
vdd_tia vdd_tia 0 {vdd}
iref 0 ibias 20u
xbias ibias vmid ib_tia vdd vdd vdd vdd vdd vdd vdd vdd 0 bias

* photodiode at 200 uA mean
venv env 0 0.2
xpd in env shape photodiode

* range bit high through the level shifter's output resistance
vrng rng_drive 0 {vdd}
rrng rng_drive rng 1k

xtia in out rng ib_tia vdd_tia 0 tia

* VGA input load
xload out 0 cap_cmim w=25.8u l=25.8u
xwire out 0 cparasitic c=20f

.control
set num_threads=1
save in out vdd_tia#branch @n.xtia.xm1.nsg13_hv_nmos[ids] @n.xtia.xm3.nsg13_hv_pmos[ids]
tran 50p 400n 300n

* last four pulses
* The PMOS gate coupling settles over microseconds, so the minimum currents
* read slightly low here.
let nmos_ids = @n.xtia.xm1.nsg13_hv_nmos[ids]
let pmos_ids = @n.xtia.xm3.nsg13_hv_pmos[ids]
let idd = -vdd_tia#branch
linearize nmos_ids pmos_ids idd in out

let nmos_min_ua = vecmin(nmos_ids)*1e6
let pmos_min_ua = vecmin(pmos_ids)*1e6
let pmos_max_ua = vecmax(pmos_ids)*1e6
let out_top_v = vecmax(out) - mean(out)
let out_dc_v = mean(out) - mean(in)
let in_dc_v = mean(in)
let tia_ma = mean(idd)*1e3
echo "nmos_min_ua = $&nmos_min_ua"
echo "pmos_min_ua = $&pmos_min_ua"
echo "pmos_max_ua = $&pmos_max_ua"
echo "out_top_v = $&out_top_v"
echo "out_dc_v = $&out_dc_v"
echo "in_dc_v = $&in_dc_v"
echo "tia_ma = $&tia_ma"
.endc

.end
