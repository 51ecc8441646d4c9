* photodiode
* 5 pF junction behind 20 ohm, photocurrent = v(shape) * v(env) mA.
* Photocurrent leaves the cathode, so the TIA output rises on a pulse. The
* junction itself conducts once the cathode falls below the anode, as it
* does while the TIA is still without supply.
.subckt photodiode k env shape
bph jn 0 i = 1e-3 * v(shape) * v(env)
dj 0 jn photojunction
cj jn 0 5p
rs jn k 20
.model photojunction d(is=1p n=1)
.ends photodiode
