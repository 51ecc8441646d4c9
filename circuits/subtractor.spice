* kernbalance subtractor: two-stage Miller fully differential transimpedance amplifier

* The amplifier, its feedback network and the wrapper are separate subcircuits so that
* the stability testbench can open the loop between the amplifier and its feedback.

.subckt subtractor_amp sp sn outp outn cmo ib vdd vss

* bias reference, 10 uA drawn at ib
xpref ib ib prefs vdd sg13_hv_pmos w=8u l=1.0u ng=1 m=1 ; unit mirror diode, 10 uA
xrpref vdd prefs vss rppd w=1.00u l=19.231u b=0 m=1 ; 5k, mirror ratios follow the resistors
xcdib ib vdd cap_cmim w=57.74u l=57.74u ; 5 pF
xpnb nb ib pnbs vdd sg13_hv_pmos w=16u l=1.0u ng=2 m=1 ; 20 uA into the NMOS reference
xrpnb vdd pnbs vss rppd w=1.00u l=9.615u b=0 m=1
xnref nb nb nrefs vss sg13_hv_nmos w=4u l=1.0u ng=1 m=1 ; NMOS reference diode, 20 uA
xrnref nrefs vss vss rppd w=1.00u l=9.615u b=0 m=1
xcdnb nb vss cap_cmim w=57.74u l=57.74u ; 5 pF

* input pair
xntail t1 nb ntails vss sg13_hv_nmos w=120u l=1.0u ng=12 m=1 ; 0.6 mA (x60 nominal)
xrntail ntails vss vss rppd w=10.00u l=3.205u b=0 m=1
xm1 x1 sp t1 vss sg13_hv_nmos w=400u l=0.45u ng=40 m=1 ; 400/0.45 at 0.3 mA, near weak inversion for gm: e_n about 2.8 nV/rtHz
xm2 x2 sn t1 vss sg13_hv_nmos w=400u l=0.45u ng=40 m=1

* first-stage loads
* All of the load current is set by the common-mode loop and a small bleed pulls x down,
* so the outputs cannot latch low with the input pair cut off.
xm3c x1 cmg vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 m=1 ; 16/0.4, Vov about 0.9 V so the load adds little noise
xm4c x2 cmg vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 m=1
xnbl1 x1 nb nbl1s vss sg13_hv_nmos w=1u l=1.0u ng=1 m=1 ; 5 uA bleed
xrnbl1 nbl1s vss vss rppd w=1.00u l=38.462u b=0 m=1
xnbl2 x2 nb nbl2s vss sg13_hv_nmos w=1u l=1.0u ng=1 m=1
xrnbl2 nbl2s vss vss rppd w=1.00u l=38.462u b=0 m=1

* output stage
xm5 outp x1 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 m=1 ; 60/0.4 at 0.3 mA, output pole near 300 MHz with 1 pF
xm6 outn x2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 m=1
xm7 outp nb m7s vss sg13_hv_nmos w=60u l=1.0u ng=6 m=1 ; 0.3 mA (x30 nominal), L=1u for output resistance
xrm7 m7s vss vss rppd w=10.00u l=6.410u b=0 m=1
xm8 outn nb m8s vss sg13_hv_nmos w=60u l=1.0u ng=6 m=1
xrm8 m8s vss vss rppd w=10.00u l=6.410u b=0 m=1

* Miller compensation
xrz1 x1 z1 vss rppd w=1.00u l=3.846u b=0 m=1 ; 1k, well above 1/gm of the output stage: a left-half-plane zero near the crossover
xcc1 z1 outp cap_cmim w=44.72u l=44.72u ; 3.0 pF Miller capacitor, GBW above 200 MHz
xrz2 x2 z2 vss rppd w=1.00u l=3.846u b=0 m=1
xcc2 z2 outn cap_cmim w=44.72u l=44.72u

* common-mode feedback
xrtop vdd cmref vss rppd w=1.00u l=180.769u b=0 m=1 ; 47k over 53k: reference at 0.53 vdd
xrbot cmref vss vss rppd w=1.00u l=203.846u b=0 m=1
xcdref cmref vss cap_cmim w=57.74u l=57.74u ; 5 pF
xncmt tc nb ncmts vss sg13_hv_nmos w=12u l=1.0u ng=2 m=1 ; 60 uA tail
xrncmt ncmts vss vss rppd w=1.00u l=3.205u b=0 m=1
xma cmg cmo tc vss sg13_hv_nmos w=16u l=1.0u ng=2 m=1 ; 16/1 at 30 uA
xmb cmd cmref tc vss sg13_hv_nmos w=16u l=1.0u ng=2 m=1
xmda cmg cmg vdd vdd sg13_hv_pmos w=1.6u l=0.4u ng=1 m=1 ; 1.6/0.4 diode, ratio 10 to the first-stage loads
xmdb cmd cmd vdd vdd sg13_hv_pmos w=1.6u l=0.4u ng=1 m=1

* estimated wire loads
xwx1 x1 vss cparasitic c=20f
xwx2 x2 vss cparasitic c=20f
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
xwsp sp vss cparasitic c=20f
xwsn sn vss cparasitic c=20f
xwt1 t1 vss cparasitic c=20f
.ends subtractor_amp

.subckt subtractor_fb outp outn sp sn cmo vss
xrf1 outp sn vss rppd w=2.00u l=12.308u b=0 m=1 ; 1.6k rppd transimpedance per side
xrf2 outn sp vss rppd w=2.00u l=12.308u b=0 m=1
xcf1 outp sn cap_cmim w=25.82u l=25.82u ; 1 pF: feedback zero near 100 MHz for phase margin
xcf2 outn sp cap_cmim w=25.82u l=25.82u
xrcm1 outp cmo vss rppd w=1.00u l=115.385u b=0 m=1 ; 30k per side, output common-mode sense
xrcm2 outn cmo vss rppd w=1.00u l=115.385u b=0 m=1
xccm1 outp cmo cap_cmim w=11.55u l=11.55u ; 0.2 pF phase lead for the common-mode loop
xccm2 outn cmo cap_cmim w=11.55u l=11.55u

* summing node shunts
* The loop crosses near 90 MHz, so the summing nodes are no virtual ground
* at the pulse harmonics, and the pulse current of one path moves the other
* path's detector tap. 3 pF to ground holds them at those frequencies.
xcs1 sp vss cap_cmim w=44.72u l=44.72u ; 3 pF
xcs2 sn vss cap_cmim w=44.72u l=44.72u
.ends subtractor_fb

.subckt subtractor sp sn outp outn ib vdd vss
xamp sp sn outp outn cmo ib vdd vss subtractor_amp
xfb outp outn sp sn cmo vss subtractor_fb
.ends subtractor
