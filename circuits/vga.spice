* kernbalance VGA: complementary degenerated transconductor with a Gilbert-steered share

.subckt vga in vc vref op on sp sn ib vdd vss

* bias reference, 10 uA drawn at ib
xpref ib ib prefs vdd sg13_hv_pmos w=8u l=1.0u ng=1 m=1 ; unit mirror diode, 10 uA, L=1u for matching
xrpref vdd prefs vss rppd w=1.00u l=19.231u b=0 m=1 ; 5k, 50 mV, mirror ratios follow the resistors
xcdib ib vdd cap_cmim w=81.65u l=81.65u ; 10 pF, keeps the shared gate line quiet
xpnb nb ib pnbs vdd sg13_hv_pmos w=16u l=1.0u ng=2 m=1 ; 20 uA into the NMOS reference
xrpnb vdd pnbs vss rppd w=1.00u l=9.615u b=0 m=1
xnref nb nb nrefs vss sg13_hv_nmos w=4u l=1.0u ng=1 m=1 ; NMOS reference diode, 20 uA
xrnref nrefs vss vss rppd w=1.00u l=9.615u b=0 m=1
xcdnb nb vss cap_cmim w=81.65u l=81.65u ; 10 pF on the NMOS gate line

* pair tails
xptailp tpmp ib ptailps vdd sg13_hv_pmos w=1120u l=1.0u ng=112 m=1 ; PMOS pair tail, 1.3 mA (x140 nominal), Vov about 0.25 V
xrptailp vdd ptailps vss rppd w=10.00u l=1.374u b=0 m=1
xptcp tp pcas tpmp vdd sg13_hv_pmos w=900u l=0.4u ng=90 m=1 ; cascode, Vdsat about 0.2 V so 0.45 V covers the tail
xntails tnms nb ntailss vss sg13_hv_nmos w=540u l=1.0u ng=54 m=1 ; straight NMOS pair tail, 2.1 mA (x270 nominal)
xrntails ntailss vss vss rppd w=10.00u l=0.712u b=0 m=1
xntcs tns ncas tnms vss sg13_hv_nmos w=180u l=0.45u ng=18 m=1 ; cascode of the straight tail
xntailt tnmt nb ntailts vss sg13_hv_nmos w=140u l=1.0u ng=14 m=1 ; steered pair tail, 0.6 mA (x70 nominal)
xrntailt ntailts vss vss rppd w=10.00u l=2.747u b=0 m=1
xntct tnt ncas tnmt vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1 ; cascode of the steered tail
xntrim tnms trim ntailss vss sg13_hv_nmos w=40u l=1.0u ng=4 m=1 ; servo-driven share of the straight tail, 0.3 to 0.6 mA

* cascode gate bias
xpncas ncas ib pncass vdd sg13_hv_pmos w=16u l=1.0u ng=2 m=1 ; 20 uA into the cascode bias
xrpncas vdd pncass vss rppd w=1.00u l=9.615u b=0 m=1
xncasd ncas ncas ncx vss sg13_hv_nmos w=1.33u l=0.45u ng=1 m=1 ; diode at cascode density
xrncas ncx vss vss rppd w=1.00u l=73.077u b=0 m=1 ; 19k, puts the main tails at about 0.3 V
xcdncas ncas vss cap_cmim w=81.65u l=81.65u ; 10 pF
xnpcas pcas nb npcass vss sg13_hv_nmos w=4u l=1.0u ng=1 m=1 ; 20 uA out of the PMOS cascode bias
xrnpcas npcass vss vss rppd w=1.00u l=9.615u b=0 m=1
xpcasd pcas pcas pcx pcx sg13_hv_pmos w=12.86u l=0.4u ng=2 m=1 ; diode at cascode density
xrpcas vdd pcx vss rppd w=1.00u l=73.077u b=0 m=1 ; 19k, 0.38 V for the PMOS main tail
xcdpcas pcas vdd cap_cmim w=81.65u l=81.65u ; 10 pF

* gate bias replicas
xpvbn vbn ib pvbns vdd sg13_hv_pmos w=16u l=1.0u ng=2 m=1 ; 20 uA into the NMOS gate bias
xrpvbn vdd pvbns vss rppd w=1.00u l=9.615u b=0 m=1
xnvbn vbn vbn vbs vss sg13_hv_nmos w=4.15u l=0.45u ng=1 m=1 ; replica of the straight NMOS device at pair density
xrvbn vbs vss vss rppd w=1.00u l=153.846u b=0 m=1 ; 40k, 0.8 V: room for the tail and its cascode
xnvbp vbp nb nvbps vss sg13_hv_nmos w=4u l=1.0u ng=1 m=1 ; 20 uA out of the PMOS gate bias
xrnvbp nvbps vss vss rppd w=1.00u l=9.615u b=0 m=1
xrvbp vdd vbps vss rppd w=1.00u l=153.846u b=0 m=1 ; 40k, 0.8 V: room for the PMOS tail and cascode
xpvbp vbp vbp vbps vbps sg13_hv_pmos w=11u l=0.4u ng=2 m=1 ; replica of the PMOS pair device at pair density

* input coupling
* The corner needs only 10 pF, but with 10 pF the gate capacitance took 6 % of the input
* at gn1 and 5 % at gp1, and every noise source of the pairs and the quad is referred to
* the input through that divider. 20 pF also halves the bias resistors' noise at 5 MHz.
xccn in gn1 cap_cmim w=115.47u l=115.47u ; 20 pF with 200k gives 4 us (40 kHz corner)
xrbn1 gn1 vbn vss rppd w=0.50u l=384.615u b=0 m=1 ; 200k rppd
xrbn2 gn2 vbn vss rppd w=0.50u l=384.615u b=0 m=1 ; same RC on the quiet gate so bias noise is common
xcdn gn2 vss cap_cmim w=115.47u l=115.47u ; 20 pF
xccp in gp1 cap_cmim w=115.47u l=115.47u ; 20 pF, 4 us with 200k
xrbp1 gp1 vbp vss rppd w=0.50u l=384.615u b=0 m=1 ; 200k rppd
xrbp2 gp2 vbp vss rppd w=0.50u l=384.615u b=0 m=1 ; same RC on the quiet gate
xcdp gp2 vss cap_cmim w=115.47u l=115.47u ; 20 pF

* tail neutralization
* One gate of each pair is driven and the other is held, so every tail node moves by
* about half the input. These caps feed the tail capacitance from the driven gate to
* keep the pair currents antiphase at high frequency.
xckn gn1 tns cap_cmim w=14.14u l=14.14u ; 0.3 pF, about the straight tail node capacitance
xckt gn1 tnt cap_cmim w=5.77u l=5.77u ; small, the steered tail node is light
xckp gp1 tp cap_cmim w=14.14u l=14.14u ; 0.3 pF for the PMOS tail node

* high-frequency degeneration bypass
xcxn sn1 sn2 cap_cmim w=20.00u l=20.00u ; 0.6 pF across 2 x 140 ohm
xcxp sp1 sp2 cap_cmim w=15.28u l=15.28u ; 0.35 pF with 2 x 250 ohm

* steered share equalisation
* The steered share reaches the outputs through the x2 mirrors and the quad, which
* cost it about 13 deg and 2 % against the straight share at 200 MHz. Any difference
* between the two shapes turns into a gain-dependent response. xcxt gives the
* steered pair just enough lead that the in-phase part of its response tracks the
* straight share's to 200 MHz at every corner (2.5 pF overshot by 25 %). xcff feeds
* the input past the mirror into q1, which lifts the bandwidth at high gain.
xcxt st1 st2 cap_cmim w=26.62u l=26.62u ; 1.06 pF across 2 x 150 ohm, tuned on vga_bw shape at all corners
xcff in q1 cap_cmim w=23.09u l=23.09u ; 0.8 pF, 1.39 keeps 820 MHz; from in so gn1 sees no extra divider

* straight NMOS pair
* The kit's model gives each instance one gate resistance (35 ohm NMOS, 15 ohm PMOS) and
* a bulk and well resistance that do not shrink with ng, and their noise reached the
* outputs. The pairs and the quad are therefore parallel instances (m), as they will be drawn.
xn1 on gn1 sn1 vss sg13_hv_nmos w=40u l=0.45u ng=4 m=7 ; 1.25 mA, Vov about 0.17 V, 7 x 4 fingers
xn2 op gn2 sn2 vss sg13_hv_nmos w=40u l=0.45u ng=4 m=7
xrdn1 sn1 tns vss rppd w=4.00u l=2.154u b=0 m=1 ; 140 ohm, 0.16 V drop; sets Gm with the device 1/gm
xrdn2 sn2 tns vss rppd w=4.00u l=2.154u b=0 m=1

* straight PMOS pair
xp1 on gp1 sp1 tp sg13_hv_pmos w=29.62u l=0.4u ng=3 m=13 ; 0.64 mA, Vov about 0.18 V, 13 x 3 fingers
xp2 op gp2 sp2 tp sg13_hv_pmos w=29.62u l=0.4u ng=3 m=13
xrdp1 tp sp1 vss rppd w=4.00u l=3.846u b=0 m=1 ; 250 ohm, 0.18 V drop
xrdp2 tp sp2 vss rppd w=4.00u l=3.846u b=0 m=1

* steered NMOS pair and x2 mirrors
xm1 md1 gn1 st1 vss sg13_hv_nmos w=50u l=0.45u ng=5 m=1 ; 0.3 mA, lightly degenerated: its distortion only shows off mid gain
xm2 md2 gn2 st2 vss sg13_hv_nmos w=50u l=0.45u ng=5 m=1
xrdt1 st1 tnt vss rppd w=2.00u l=1.154u b=0 m=1 ; 150 ohm, with 50u the steered Gm reaches a gain of 1.57 at ss_hot
xrdt2 st2 tnt vss rppd w=2.00u l=1.154u b=0 m=1
xrmd1 vdd ms1 vss rppd w=2.00u l=0.769u b=0 m=1 ; 100 ohm
xpmd1 md1 md1 ms1 vdd sg13_hv_pmos w=20u l=0.4u ng=2 m=1 ; mirror diode, 20/0.4 for speed
xrmo1 vdd mo1 vss rppd w=2.60u l=0.500u b=0 m=1 ; 50 ohm
xpmo1 q1 md1 mo1 vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1 ; x2 output, 0.6 mA into the quad
xrmd2 vdd ms2 vss rppd w=2.00u l=0.769u b=0 m=1
xpmd2 md2 md2 ms2 vdd sg13_hv_pmos w=20u l=0.4u ng=2 m=1
xrmo2 vdd mo2 vss rppd w=2.60u l=0.500u b=0 m=1
xpmo2 q2 md2 mo2 vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1

* control level shifters
* vc and vref only drive gates. NMOS followers shift them down by about 0.4 V so the
* PMOS quad leaves room for the mirror outputs at 3.0 V.
xnsfc vdd vc bc vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1 ; follower, 20 uA
xnskc bc nb nskcs vss sg13_hv_nmos w=8u l=1.0u ng=1 m=1 ; 40 uA sink
xrnskc nskcs vss vss rppd w=1.00u l=4.808u b=0 m=1
xpshc cc ib pshcs vdd sg13_hv_pmos w=16u l=1.0u ng=2 m=1 ; 20 uA through the shift resistor
xrpshc vdd pshcs vss rppd w=1.00u l=9.615u b=0 m=1
xrshc cc bc vss rppd w=1.00u l=115.385u b=0 m=1 ; 30k, lifts the follower output by 0.6 V
xccc cc vss cap_cmim w=25.82u l=25.82u ; 1 pF, holds the quad gate at RF
xnsfr vdd vref br vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
xnskr br nb nskrs vss sg13_hv_nmos w=8u l=1.0u ng=1 m=1
xrnskr nskrs vss vss rppd w=1.00u l=4.808u b=0 m=1
xpshr cr ib pshrs vdd sg13_hv_pmos w=16u l=1.0u ng=2 m=1
xrpshr vdd pshrs vss rppd w=1.00u l=9.615u b=0 m=1
xrshr cr br vss rppd w=1.00u l=115.385u b=0 m=1
xccr cr vss cap_cmim w=25.82u l=25.82u

* steering quad
* The quad sits on the mirror outputs, so it never shares headroom with the input pairs.
* The vref side routes in phase with in, the vc side against it, and the gain rises with vc.
xqa op cr q1 q1 sg13_hv_pmos w=30u l=0.4u ng=3 m=3 ; 90/0.4 as 3 x 3 fingers, 0.3 mA each at mid gain: full steering within about 0.6 V
xqb on cc q1 q1 sg13_hv_pmos w=30u l=0.4u ng=3 m=3
xqc on cr q2 q2 sg13_hv_pmos w=30u l=0.4u ng=3 m=3
xqd op cc q2 q2 sg13_hv_pmos w=30u l=0.4u ng=3 m=3

* sense resistors
xrsp op sp vss rppd w=4.00u l=6.500u b=0 m=1 ; 422 ohm: G = 1.07 at mid gain with the pair Gm
xrsn on sn vss rppd w=4.00u l=6.500u b=0 m=1

* DC balance servo
* The PMOS and NMOS tails come from separate mirrors and cannot be matched to 1 %.
* The servo compares the Rs ends and trims the straight NMOS tail until no DC flows in Rs.
xrco1 op cmo vss rppd w=0.50u l=96.154u b=0 m=1 ; 25k per sense pair, loads op by less than 2 %
xrco2 on cmo vss rppd w=0.50u l=96.154u b=0 m=1
xrcs1 sp cms vss rppd w=0.50u l=96.154u b=0 m=1
xrcs2 sn cms vss rppd w=0.50u l=96.154u b=0 m=1
xoa oad cmo ot vss sg13_hv_nmos w=4u l=1.0u ng=1 m=1 ; servo pair, 2.5 uA each
xob trim cms ot vss sg13_hv_nmos w=4u l=1.0u ng=1 m=1
xoma oad oad vdd vdd sg13_hv_pmos w=4u l=1.0u ng=1 m=1
xomb trim oad vdd vdd sg13_hv_pmos w=4u l=1.0u ng=1 m=1
xot ot nb ots vss sg13_hv_nmos w=1u l=1.0u ng=1 m=1 ; 5 uA tail keeps the servo slow
xrot ots vss vss rppd w=1.00u l=38.462u b=0 m=1
xccomp trim vss cap_cmim w=115.5u l=115.5u ; 20 pF, servo crossover well below 1 MHz so it leaves the 1 MHz gain alone

* estimated wire loads
xwop op vss cparasitic c=20f
xwon on vss cparasitic c=20f
xwq1 q1 vss cparasitic c=20f
xwq2 q2 vss cparasitic c=20f
xwmd1 md1 vss cparasitic c=20f
xwmd2 md2 vss cparasitic c=20f
xwtns tns vss cparasitic c=20f
xwtnt tnt vss cparasitic c=20f
xwtp tp vss cparasitic c=20f
xwgn1 gn1 vss cparasitic c=20f
xwgp1 gp1 vss cparasitic c=20f
.ends vga
