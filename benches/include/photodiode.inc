* photodiode
* 5 pF junction behind 20 ohm, photocurrent = v(shape) * v(env) mA.
* Photocurrent leaves the cathode, so the TIA output rises on a pulse. The
* junction diode keeps the cathode from being driven below ground, as a real
* photodiode would, while the solver searches for the operating point.
.subckt photodiode k env shape
bph jn 0 i = 1e-3 * v(shape) * v(env)
cj jn 0 5p
dj 0 jn photodiode_junction
rs jn k 20
.ends photodiode
* The diode's own 10 fF keeps the solver's time step up while the light
* ramps with the supply; without it the start-up run stalled at ff_cold.
.model photodiode_junction d is=10f n=1.05 cjo=10f
