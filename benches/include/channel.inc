* channel under test, with its photodiodes and the lock-in load
.include circuits/kernbalance.spice
.include circuits/trim_logic.spice

* photodiodes
xpd_s in_sig env_s shape photodiode
xpd_r in_ref env_r shape photodiode

* lock-in input
cl_p out_p 0 1p
cl_n out_n 0 1p

* reset through a driver's resistance
rclk clk_src clk 500
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd_logic})
rrst rst_src rst_n 500
rgain gain_src gain_set 10k

xdut in_sig in_ref out_p out_n ibias gain_set agc_hold range_hi
+ clk rst_n trim_start code_in4 code_in3 code_in2 code_in1 code_in0 code_load
+ trim_done trim_error trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ vdd vdd_logic 0 kernbalance
