* trim_logic: trim_sar in Icarus, standing for its sg13g2_stdcell netlist at 1.2 V

.subckt trim_logic clk rst_n trim_start ci4 ci3 ci2 ci1 ci0 code_load dec
+ dac4 dac3 dac2 dac1 dac0 half int_rst stb trim trim_done trim_error tc4 tc3 tc2 tc1 tc0
+ vdd_logic vss

* inputs, in the order of the module's input ports (vectors MSB first)
* One threshold at half the supply, because a bridge input between two
* thresholds reads as x, and 0-x-1 on clk is two rising edges to the RTL.
ain [%vd(clk vss) %vd(rst_n vss) %vd(trim_start vss) %vd(ci4 vss) %vd(ci3 vss)
+ %vd(ci2 vss) %vd(ci1 vss) %vd(ci0 vss) %vd(code_load vss) %vd(dec vss)]
+ [d_clk d_rst_n d_start d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load d_dec] trim_logic_in
.model trim_logic_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
+ rise_delay=20p fall_delay=20p

* the search
asar [d_clk d_rst_n d_start d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load d_dec]
+ [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_half d_int_rst d_stb d_trim d_done d_error
+ d_tc4 d_tc3 d_tc2 d_tc1 d_tc0] trim_logic_sar
.model trim_logic_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]
+ delay=50p

* outputs
* Each bridge drives through about 1k of rppd, the output resistance of a
* small standard cell.
aout [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_half d_stb d_trim d_done d_error
+ d_tc4 d_tc3 d_tc2 d_tc1 d_tc0]
+ [odac4 odac3 odac2 odac1 odac0 ohalf ostb otrim odone oerror
+ otc4 otc3 otc2 otc1 otc0] trim_logic_out
arst [d_int_rst] [oint_rst] trim_logic_rst
* An unknown output reads low, as a cell's output resolves at power-up. At
* mid-rail it biased every level shifter halfway and the channel's operating
* point failed.
.model trim_logic_out dac_bridge out_low=0 out_high={vdd_logic} out_undef=0
+ t_rise=100p t_fall=100p

* int_rst resets high, so an unknown int_rst reads high, and the
* comparator's sample node is closed at the operating point.
.model trim_logic_rst dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic}
+ t_rise=100p t_fall=100p

xr1 odac4 dac4 vss rppd w=1u l=3.8u b=0 m=1
xr2 odac3 dac3 vss rppd w=1u l=3.8u b=0 m=1
xr3 odac2 dac2 vss rppd w=1u l=3.8u b=0 m=1
xr4 odac1 dac1 vss rppd w=1u l=3.8u b=0 m=1
xr5 odac0 dac0 vss rppd w=1u l=3.8u b=0 m=1
xr6 ohalf half vss rppd w=1u l=3.8u b=0 m=1
xr7 oint_rst int_rst vss rppd w=1u l=3.8u b=0 m=1
xr8 ostb stb vss rppd w=1u l=3.8u b=0 m=1
xr9 otrim trim vss rppd w=1u l=3.8u b=0 m=1
xr10 odone trim_done vss rppd w=1u l=3.8u b=0 m=1
xr11 oerror trim_error vss rppd w=1u l=3.8u b=0 m=1
xr12 otc4 tc4 vss rppd w=1u l=3.8u b=0 m=1
xr13 otc3 tc3 vss rppd w=1u l=3.8u b=0 m=1
xr14 otc2 tc2 vss rppd w=1u l=3.8u b=0 m=1
xr15 otc1 tc1 vss rppd w=1u l=3.8u b=0 m=1
xr16 otc0 tc0 vss rppd w=1u l=3.8u b=0 m=1

.ends trim_logic
