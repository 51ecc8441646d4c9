* bias: 10 uA sinks from the 20 uA reference, and vmid

.subckt bias ibias vmid ib_tia_s ib_tia_r ib_vga_s ib_vga_r ib_sub ib_det ib_int ib_cmp vdd vss

* reference stack
xmrc ibias ibias vbn vss sg13_hv_nmos w=16u l=4u ng=2 ; two sink fingers at 20 uA, gate of the cascodes
xmr vbn vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ; two sink fingers, vgs 0.9 V for 0.7 % matching
xcbn vbn vss cap_cmim w=36.5u l=36.5u ; 2 pF against kickback from the sink outputs

* cascoded sinks
xm1 a1 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc1 ib_tia_s ibias a1 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V
xm2 a2 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc2 ib_tia_r ibias a2 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V
xm3 a3 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc3 ib_vga_s ibias a3 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V
xm4 a4 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc4 ib_vga_r ibias a4 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V
xm5 a5 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc5 ib_sub ibias a5 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V
xm6 a6 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc6 ib_det ibias a6 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V
xm7 a7 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc7 ib_int ibias a7 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V
xm8 a8 vbn vss vss sg13_hv_nmos w=8u l=4u ; 10 uA, 32 um2
xc8 ib_cmp ibias a8 vss sg13_hv_nmos w=8u l=4u ; output stays at 10 uA down to 1.1 V

* vmid divider
* Two strips of one width and 9:11 in length, so the ratio is 0.55 whatever
* the sheet resistance. 16.5 uA at 3.3 V.
xrt vdd vmid vss rppd w=1u l=346.5u b=0 m=1 ; 90 kohm
xrb vmid vss vss rppd w=1u l=423.5u b=0 m=1 ; 110 kohm
xcm vmid vss cap_cmim w=57.7u l=57.7u ; 5 pF, 0.25 us with the 49.5 kohm source

* wire loads
xw1 ibias vss cparasitic c=20f
xw2 vbn vss cparasitic c=20f
xw3 vmid vss cparasitic c=20f

.ends bias
