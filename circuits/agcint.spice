* agcint: AGC integrator, its reset and the Reference gain mux

* The amplifier output vo and the integrator node vint are separate pins,
* which the level above joins. The loop-gain bench opens the loop between
* them and closes it at DC through the inverting input vn.

.subckt agcint det_s det_r vo vint vn vctl gain_set vmid rst hold trim ib vdd vss

* bias
xmpb ib ib vdd vdd sg13_hv_pmos w=10u l=2u           ; 10 uA diode
xmpm nb ib vdd vdd sg13_hv_pmos w=10u l=2u           ; 1:1 into the NMOS diode
xmnb nb nb vss vss sg13_hv_nmos w=4u l=2u            ; 10 uA diode

* integrating network
* det_r drives the inverting side, so vint falls while det_r is above det_s.
* With the switch and the detector output, (R1+Rsw+Rdet)*C1 = 255 ns at 27 C.
* The detectors read both VGA outputs, which nearly tripled the loop gain,
* so C1 and C2 grew threefold to keep the loop below the bench's tones.
* The layout draws R1 and R2 as eight 35.125 um segments each, and C1 and
* C2 as four 11.7 x 36.27 um units each, the same length and area.
xr1 det_r vm1 vss rppd w=1u l=281u b=0 m=1           ; 73k, plus the switch and about 20k out of the detector
xc1 vn vint cap_cmim w=41.2u l=41.2u                 ; 2.55 pF
xr2 det_s vm2 vss rppd w=1u l=281u b=0 m=1           ; matched to xr1
xc2 vp vmid cap_cmim w=41.2u l=41.2u                 ; 2.55 pF, matched to xc1

* first stage
xm1 o1 vp tail vss sg13_hv_nmos w=20u l=2u           ; input pair, 40 um2 for 1.6 mV of offset
xm2 o1b vn tail vss sg13_hv_nmos w=20u l=2u
xm3 o1b o1b vdd vdd sg13_hv_pmos w=5u l=1u           ; mirror load, same density as xm6
xm4 o1 o1b vdd vdd sg13_hv_pmos w=5u l=1u
xm5 tail nb vss vss sg13_hv_nmos w=4u l=2u m=2       ; 20 uA tail

* second stage
xm6 vo o1 vdd vdd sg13_hv_pmos w=30u l=1u            ; 60 uA, zero systematic offset with xm3/xm4
xm7 vo nb vss vss sg13_hv_nmos w=4u l=2u m=6         ; 60 uA sink

* Miller compensation
xrz o1 cz vss rppd w=1u l=7u b=0 m=1                 ; 1.9k, about 1/gm of xm6
xcc cz vo cap_cmim w=25.8u l=25.8u                   ; 1 pF, unity gain near 13 MHz

* reset, while rst or hold
* Only C1 is shorted, so vint follows vp, which sits at det_s and therefore
* within 0.1 V of vmid. Shorting C2 as well would pull up to 1 uA through
* vmid and step it at every release, which the trim would read as a ramp.
* R1 is opened during reset so that det_r is not loaded, and a closed copy
* of that switch in series with R2 keeps the two time constants equal.
* Outside trim the logic holds rst high to keep the comparator tracking, so
* rst resets the integrator only while trim is high.
xirs rst rstb vdd vss agcint_inv
xgt rstb trimb rstt vdd vss agcint_nor2
xgr rstt hold rstn vdd vss agcint_nor2
xir rstn rsta vdd vss agcint_inv
xsn vn rsta vint vss sg13_hv_nmos w=2u l=0.5u
xsp vn rstn vint vdd sg13_hv_pmos w=4u l=0.5u
xon1 vm1 rstn vn vss sg13_hv_nmos w=2u l=0.5u
xop1 vm1 rsta vn vdd sg13_hv_pmos w=4u l=0.5u
xon2 vm2 vdd vp vss sg13_hv_nmos w=2u l=0.5u
xop2 vm2 vss vp vdd sg13_hv_pmos w=4u l=0.5u

* control mux: vmid in trim, gain_set in hold, else vint
xit trim trimb vdd vss agcint_inv
xih hold holdb vdd vss agcint_inv
xgi trim hold seli vdd vss agcint_nor2
xii seli selib vdd vss agcint_inv
xgh trim holdb selh vdd vss agcint_nor2
xihh selh selhb vdd vss agcint_inv
xtn1 vctl seli vint vss sg13_hv_nmos w=2u l=0.5u
xtp1 vctl selib vint vdd sg13_hv_pmos w=4u l=0.5u
xtn2 vctl selh gain_set vss sg13_hv_nmos w=2u l=0.5u
xtp2 vctl selhb gain_set vdd sg13_hv_pmos w=4u l=0.5u
xtn3 vctl trim vmid vss sg13_hv_nmos w=2u l=0.5u
xtp3 vctl trimb vmid vdd sg13_hv_pmos w=4u l=0.5u

.ends agcint

.subckt agcint_inv a y vdd vss
xmp y a vdd vdd sg13_hv_pmos w=1u l=0.5u
xmn y a vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends agcint_inv

.subckt agcint_nor2 a b y vdd vss
xmpa m a vdd vdd sg13_hv_pmos w=2u l=0.5u
xmpb y b m vdd sg13_hv_pmos w=2u l=0.5u
xmna y a vss vss sg13_hv_nmos w=0.5u l=0.5u
xmnb y b vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends agcint_nor2
