* trim logic idle: no clock, no trim, no stored code
vclk clk_src 0 0
vtrim_start trim_start_src 0 0
rtrim_start trim_start_src trim_start 500
vcode_load code_load_src 0 0
rcode_load code_load_src code_load 500
vcode_in4 code_in4 0 0
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 0
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 0
