* tia: push-pull shunt-feedback transimpedance amplifier

.subckt tia in out rng ib vdd vss

* amplifier
xm1 n1 in vss vss sg13_hv_nmos w=38u l=0.6u ng=8 m=8 ; 1.4 to 1.6 mA at vgs 0.85 V, L=0.6u keeps 1/f below thermal at 5 MHz
xm2 out vcn n1 vss sg13_hv_nmos w=28.75u l=0.45u ng=6 m=8 ; same current as xm1, holds it at vds 0.4 V
xm3 p1 pg vdd vdd sg13_hv_pmos w=40u l=0.4u ng=10 m=16 ; 160 fingers of xmr1, 1.6 mA and 12 mS, sources the pulse peaks
xm4 out vcp p1 vdd sg13_hv_pmos w=80u l=0.4u ng=20 m=8 ; vdsat 0.2 V, out reaches 2.4 V at 3.0 V

* pmos gate coupling
* The noise current of xrb enters the input through xcc. A larger xrb lowers it
* but slows start-up, because pg settles with about 2*xrb*xcc.
xcc in pg cap_cmim w=81.65u l=81.65u ; 10 pF, 16 times the xm3 gate
xrb ib pg vss rppd w=0.5u l=577u b=0 m=1 ; 300 kohm, 0.35 pA/rtHz at the input

* feedback network
xrf out in vss rsil w=2u l=720u b=0 m=1 ; 2.5 kohm, 2u wide for 0.03 % matching
xcf in out cap_cmim w=57.7u l=57.7u ; 5 pF, 3300 um2 for 0.02 % matching
xcf2 sw out cap_cmim w=57.7u l=57.7u ; second 5 pF for the high range

* range switch
* In the low range sw is tied to out, so xcf2 carries no charge and sw never
* floats. A floating sw broke the operating point at several corners.
xsw sw rng in vss sg13_hv_nmos w=40u l=0.45u ng=8 ; 47 ohm at tt, 70 ohm at ss_hot, xcf2 zero above 450 MHz
xpn sw rngb out vss sg13_hv_nmos w=1u l=0.45u ; carries no current, minimum size
xpp sw rng out vdd sg13_hv_pmos w=1u l=0.4u ; takes over at high out, where xpn turns off
xinvn rngb rng vss vss sg13_hv_nmos w=1u l=0.45u ; drives two small gates
xinvp rngb rng vdd vdd sg13_hv_pmos w=2u l=0.4u ; drives two small gates

* bias from ib
xmr1 pr ib vdd vdd sg13_hv_pmos w=4u l=0.4u ; one finger of xm3
xmr2 ib vcp pr vdd sg13_hv_pmos w=4u l=0.4u ; one finger of xm4, matches the vds of xm3
xmb1 vcnd ib vdd vdd sg13_hv_pmos w=4u l=0.4u ; about 10 uA for the cascode gates
xmnc vcnd vcnd vss vss sg13_hv_nmos w=1u l=2.5u ; vcn about 1.3 V at 10 uA
xmns vcpd vcnd vss vss sg13_hv_nmos w=1u l=2.5u ; copies xmnc
xmpc vcpd vcpd vdd vdd sg13_hv_pmos w=1u l=0.7u ; vcp about vdd-1.3 V at 10 uA

* cascode gate filters
xrcn vcnd vcn vss rppd w=0.5u l=385u b=0 m=1 ; 200 kohm, 400 kHz with xcdn
xcdn vcn vss cap_cmim w=36.5u l=36.5u ; 2 pF
xrcp vcpd vcp vss rppd w=0.5u l=385u b=0 m=1 ; 200 kohm, 400 kHz with xcdp
xcdp vcp vdd cap_cmim w=36.5u l=36.5u ; 2 pF

* wire loads
xw1 in vss cparasitic c=20f
xw2 out vss cparasitic c=20f
xw3 pg vss cparasitic c=20f
xw4 n1 vss cparasitic c=20f
xw5 p1 vss cparasitic c=20f
xw6 sw vss cparasitic c=20f

.ends tia
