* photodiode
* 5 pF junction behind 20 ohm, photocurrent = v(shape) * v(env) mA.
* Photocurrent leaves the cathode, so the TIA output rises on a pulse.
.subckt photodiode k env shape
bph jn 0 i = 1e-3 * v(shape) * v(env)
cj jn 0 5p
rs jn k 20
.ends photodiode
