* lvlshift: 1.2 V trim logic to vdd controls, and the decision back

.subckt lvlshift l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_half l_rst l_stb l_trim l_hold l_rng
+ h_dac4 h_dac3 h_dac2 h_dac1 h_dac0 h_half h_rst h_stb h_trim h_hold h_rng h_dec l_dec
+ vdd vdd_logic vss
xu4 l_dac4 h_dac4 vdd vdd_logic vss lvlshift_up
xu3 l_dac3 h_dac3 vdd vdd_logic vss lvlshift_up
xu2 l_dac2 h_dac2 vdd vdd_logic vss lvlshift_up
xu1 l_dac1 h_dac1 vdd vdd_logic vss lvlshift_up
xu0 l_dac0 h_dac0 vdd vdd_logic vss lvlshift_up
xuh l_half h_half vdd vdd_logic vss lvlshift_up
xur l_rst h_rst vdd vdd_logic vss lvlshift_up
xus l_stb h_stb vdd vdd_logic vss lvlshift_up
xut l_trim h_trim vdd vdd_logic vss lvlshift_up
xuo l_hold h_hold vdd vdd_logic vss lvlshift_up
xug l_rng h_rng vdd vdd_logic vss lvlshift_up
xd h_dec l_dec vdd_logic vss lvlshift_down
.ends lvlshift

* one 1.2 V to vdd shifter
* The second pull-down takes the input on its source, so no inverter is
* needed on the low side. The hv NMOS see only 1.08 V of gate drive at the
* slow corner, so they are wide and the cross-coupled PMOS long.
.subckt lvlshift_up a y vdd vdd_logic vss
xmn1 yb a vss vss sg13_hv_nmos w=4u l=0.45u
xmn2 y vdd_logic a vss sg13_hv_nmos w=4u l=0.45u
xmp1 yb y vdd vdd sg13_hv_pmos w=0.5u l=1u
xmp2 y yb vdd vdd sg13_hv_pmos w=0.5u l=1u
.ends lvlshift_up

* vdd to 1.2 V
* An inverter on vdd_logic takes the full vdd swing on its gates, which the
* hv oxide allows, and draws nothing once settled.
.subckt lvlshift_down a y vdd_logic vss
xmp1 yb a vdd_logic vdd_logic sg13_hv_pmos w=1u l=0.45u
xmn1 yb a vss vss sg13_hv_nmos w=0.5u l=0.45u
xmp2 y yb vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u
xmn2 y yb vss vss sg13_hv_nmos w=1u l=0.45u
.ends lvlshift_down
