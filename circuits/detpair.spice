* detpair: matched peak detectors with the 5-bit offset DAC

.subckt detpair tap_s tap_r tapn_s tapn_r det_s det_r dac4 dac3 dac2 dac1 dac0 half ib vdd vss

* bias
* ib sinks 10 uA. The NMOS diode is 32 DAC units, so one unit is 10u/32.
xmpb ib ib vdd vdd sg13_hv_pmos w=20u l=2u         ; 10 uA diode, low overdrive
xmpm nb ib vdd vdd sg13_hv_pmos w=20u l=2u         ; 1:1 copy into the NMOS diode
xmnb nb nb vss vss sg13_hv_nmos w=1u l=16u m=32    ; 32 units of 0.31 uA

* shared reference
* A PMOS follower lifts a 0.55*vdd tap by one Vsg, so vref tracks vmid plus
* about one follower Vgs and the dark outputs sit just below vmid. Its
* source current covers the 10 uA that the DAC always draws from vref.
xrvt vdd vg vss rppd w=0.5u l=170u b=0 m=1          ; 90k
xrvb vg vss vss rppd w=0.5u l=208u b=0 m=1          ; 110k, vg = 0.55*vdd
xmvs vref ib vdd vdd sg13_hv_pmos w=20u l=2u m=2    ; 20 uA, low overdrive for 0.45 V of headroom at 3.0 V
xmvf vss vg vref vref sg13_hv_pmos w=16u l=1u       ; follower at 10 uA, own well
xcref vref vss cap_cmim w=30u l=30u                 ; 1.35 pF, holds vref against the high-pass currents

* DAC legs
* Every unit current sinks through xrds or xrdr, so the sum out of vref is
* constant. A one on a bit moves its current from the Reference side to the
* Signal side, which raises det_r - det_s by 1.5 mV per code.
xrds vref vrs vss rppd w=2u l=21.5u b=0 m=1        ; 2.8k, 2*Iu*R*gf = 1.5 mV
xrdr vref vrr vss rppd w=2u l=21.5u b=0 m=1        ; matched to xrds

* DAC units, binary weighted
xmu4 n4 nb vss vss sg13_hv_nmos w=1u l=16u m=16    ; 16 um2 a unit, about 1 % of current spread
xmu3 n3 nb vss vss sg13_hv_nmos w=1u l=16u m=8
xmu2 n2 nb vss vss sg13_hv_nmos w=1u l=16u m=4
xmu1 n1 nb vss vss sg13_hv_nmos w=1u l=16u m=2
xmu0 n0 nb vss vss sg13_hv_nmos w=1u l=16u m=1
xmuh nh nb vss vss sg13_hv_nmos w=1u l=16u m=1     ; half step, one unit on the Reference side only

* steering switches
* Each unit goes to the side whose gate is higher, so the bit itself steers
* it against vg and no complement is needed. The closed switch also
* cascodes its unit.
xms4 vrs dac4 n4 vss sg13_hv_nmos w=2u l=0.5u
xmr4 vrr vg n4 vss sg13_hv_nmos w=2u l=0.5u
xms3 vrs dac3 n3 vss sg13_hv_nmos w=2u l=0.5u
xmr3 vrr vg n3 vss sg13_hv_nmos w=2u l=0.5u
xms2 vrs dac2 n2 vss sg13_hv_nmos w=2u l=0.5u
xmr2 vrr vg n2 vss sg13_hv_nmos w=2u l=0.5u
xms1 vrs dac1 n1 vss sg13_hv_nmos w=2u l=0.5u
xmr1 vrr vg n1 vss sg13_hv_nmos w=2u l=0.5u
xms0 vrs dac0 n0 vss sg13_hv_nmos w=2u l=0.5u
xmr0 vrr vg n0 vss sg13_hv_nmos w=2u l=0.5u
* The unused half unit dumps into vref itself, so vref does not move with half.
xmhr vrr half nh vss sg13_hv_nmos w=2u l=0.5u
xmhd vref vg nh vss sg13_hv_nmos w=2u l=0.5u

* Signal detector
* The hold capacitor returns to the complementary VGA output, whose pulses
* go down while the tap's go up. During a pulse it pulls the follower's
* source down by the pulse height, so the follower sees about twice the
* tap's pulse and the peak it stores rises with both.
xchs tap_s gs cap_cmim w=25u l=25u                 ; 0.94 pF, the gate side takes about 5 % of the swing
xrhs gs vrs vss rppd w=1u l=192u b=0 m=1           ; 50k, high-pass corner 3.4 MHz
xmfs vdd gs det_s vss sg13_hv_nmos w=60u l=0.5u ng=6  ; follower, wide for weak inversion at the pulse tops
xcds det_s tapn_s cap_cmim w=35u l=35u             ; hold, 1.84 pF, returned to the complementary output
xmbs det_s nb vss vss sg13_hv_nmos w=1u l=16u m=6  ; bleed 1.9 uA, decay 1 V/us

* Reference detector, a copy of the Signal one
xchr tap_r gr cap_cmim w=25u l=25u
xrhr gr vrr vss rppd w=1u l=192u b=0 m=1
xmfr vdd gr det_r vss sg13_hv_nmos w=60u l=0.5u ng=6
xcdr det_r tapn_r cap_cmim w=35u l=35u
xmbr det_r nb vss vss sg13_hv_nmos w=1u l=16u m=6

.ends detpair
