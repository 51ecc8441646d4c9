* kernbalance channel

* AGC loop and trim: detectors, integrator, comparator, trim logic
.subckt agc tap_s tap_r tapn_s tapn_r vctl gain_set vmid agc_hold range_hi h_rng
+ clk rst_n trim_start code_in4 code_in3 code_in2 code_in1 code_in0 code_load
+ trim_done trim_error trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ ib_det ib_int ib_cmp vdd vdd_logic vss
xdet tap_s tap_r tapn_s tapn_r det_s det_r h_dac4 h_dac3 h_dac2 h_dac1 h_dac0 h_half ib_det vdd vss detpair
* vo and vint of the integrator are joined here
xint det_s det_r vint vint int_vn vctl gain_set vmid h_rst h_hold h_trim ib_int vdd vss agcint
xcmp vint h_rst h_stb h_dec ib_cmp vdd vss latchcomp

* trim logic and its level shifters
xshift l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_half l_rst l_stb l_trim agc_hold range_hi
+ h_dac4 h_dac3 h_dac2 h_dac1 h_dac0 h_half h_rst h_stb h_trim h_hold h_rng
+ h_dec l_dec vdd vdd_logic vss lvlshift
xlogic clk rst_n trim_start code_in4 code_in3 code_in2 code_in1 code_in0 code_load l_dec
+ l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_half l_rst l_stb l_trim trim_done trim_error
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 vdd_logic vss trim_logic

* wiring
xw_det_s det_s vss cparasitic c=20f
xw_det_r det_r vss cparasitic c=20f
xw_vint vint vss cparasitic c=20f
.ends agc

.subckt kernbalance in_sig in_ref out_p out_n ibias gain_set agc_hold range_hi
+ clk rst_n trim_start code_in4 code_in3 code_in2 code_in1 code_in0 code_load
+ trim_done trim_error trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ vdd vdd_logic vss

* bias, then the AGC loop
* The kit draws mismatch in expansion order. These two come first, so the
* balance bench's trim deck, which holds only them, draws the same devices.
xbias ibias vmid ib_tia_s ib_tia_r ib_vga_s ib_vga_r ib_sub ib_det ib_int ib_cmp vdd vss bias

xagc op_s op_r on_s on_r vctl gain_set vmid agc_hold range_hi h_rng
+ clk rst_n trim_start code_in4 code_in3 code_in2 code_in1 code_in0 code_load
+ trim_done trim_error trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ ib_det ib_int ib_cmp vdd vdd_logic vss agc

* front end
xtia_s in_sig tia_s h_rng ib_tia_s vdd vss tia
xtia_r in_ref tia_r h_rng ib_tia_r vdd vss tia

* gain stages, Reference crossed into the summing nodes
xvga_s tia_s vmid vmid op_s on_s sum_p sum_n ib_vga_s vdd vss vga
xvga_r tia_r vctl vmid op_r on_r sum_n sum_p ib_vga_r vdd vss vga

* output
xsub sum_p sum_n out_p out_n ib_sub vdd vss subtractor

* wiring between blocks
* Estimated from a floorplan with the two paths side by side, about 100 to
* 300 um of Metal2 or Metal3 for each net.
xw_tia_s tia_s vss cparasitic c=40f
xw_tia_r tia_r vss cparasitic c=40f
xw_op_s op_s vss cparasitic c=30f
xw_op_r op_r vss cparasitic c=30f
xw_on_s on_s vss cparasitic c=20f
xw_on_r on_r vss cparasitic c=20f
xw_sum_p sum_p vss cparasitic c=40f
xw_sum_n sum_n vss cparasitic c=40f
xw_vctl vctl vss cparasitic c=30f
xw_vmid vmid vss cparasitic c=60f
xw_out_p out_p vss cparasitic c=30f
xw_out_n out_n vss cparasitic c=30f
.ends kernbalance
