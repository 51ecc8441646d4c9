* latchcomp: sign of vin against its sample, strobed

.subckt latchcomp vin smp stb dec ib vdd vss

* bias
xmpb ib ib vdd vdd sg13_hv_pmos w=10u l=2u           ; 10 uA diode
xmpm nb ib vdd vdd sg13_hv_pmos w=10u l=2u
xmnb nb nb vss vss sg13_hv_nmos w=4u l=2u            ; 10 uA diode

* sample of vin, taken while smp is high
xis smp smpb vdd vss latchcomp_inv
xsn vin smp vs vss sg13_hv_nmos w=1u l=0.5u
xsp vin smpb vs vdd sg13_hv_pmos w=2u l=0.5u
xcs vs vss cap_cmim w=18.3u l=18.3u                  ; 0.5 pF, injection below 2 mV
xw1 vs vss cparasitic c=20f

* preamp
* Gain of about 3 into diode loads keeps the latch inputs 1.4 V below vdd and its
* kickback away from the sample.
xma pa vin ptail vss sg13_hv_nmos w=10u l=1u         ; 10 um2, offset well under the 50 mV ramp
xmb pb vs ptail vss sg13_hv_nmos w=10u l=1u
xmla pa pa vdd vdd sg13_hv_pmos w=2u l=1u
xmlb pb pb vdd vdd sg13_hv_pmos w=2u l=1u
xmt ptail nb vss vss sg13_hv_nmos w=4u l=2u m=4      ; 40 uA tail
xw2 pa vss cparasitic c=20f
xw3 pb vss cparasitic c=20f

* strobed latch, precharged high while stb is low
* vin above its sample pulls xb low.
xmi1 da pa ltail vss sg13_hv_nmos w=4u l=0.5u
xmi2 db pb ltail vss sg13_hv_nmos w=4u l=0.5u
xmtl ltail stb vss vss sg13_hv_nmos w=4u l=0.5u
xmn1 xa xb da vss sg13_hv_nmos w=2u l=0.5u
xmn2 xb xa db vss sg13_hv_nmos w=2u l=0.5u
xmp1 xa xb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmp2 xb xa vdd vdd sg13_hv_pmos w=2u l=0.5u
xmr1 xa stb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmr2 xb stb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmr3 da stb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmr4 db stb vdd vdd sg13_hv_pmos w=1u l=0.5u

* hold until the next strobe
xg1 xb qb q vdd vss latchcomp_nand2
xg2 xa q qb vdd vss latchcomp_nand2
xib qb dec vdd vss latchcomp_inv

.ends latchcomp

.subckt latchcomp_inv a y vdd vss
xmp y a vdd vdd sg13_hv_pmos w=1u l=0.5u
xmn y a vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends latchcomp_inv

.subckt latchcomp_nand2 a b y vdd vss
xmpa y a vdd vdd sg13_hv_pmos w=1u l=0.5u
xmpb y b vdd vdd sg13_hv_pmos w=1u l=0.5u
xmna y a m vss sg13_hv_nmos w=1u l=0.5u
xmnb m b vss vss sg13_hv_nmos w=1u l=0.5u
.ends latchcomp_nand2
