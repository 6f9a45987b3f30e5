* vga: the IP's top cell

* sar_ctrl is not defined here. Each bench includes it, either as the kit-cell netlist in
* transistors or as the same netlist in Icarus through d_cosim.
.subckt vga vdd vss vinp vinn voutp voutn ibias en gain4 gain3 gain2 gain1 gain0 clk rst_n
+ cal_start cal_done
xanalog vdd vss vinp vinn voutp voutn ibias en s1_0 s1_14 s1_18 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 sh1 sh2 shb tb0 tb1 tb2 tb3 tb4 tb5 tb6 t20 t21 t22
+ t23 t24 t25 t26 t10 t11 t12 t13 t14 t15 t16 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25
+ d26 cmp_clk cmp_en cmp_out vga_analog
xlogic clk rst_n en cal_start gain4 gain3 gain2 gain1 gain0 cmp_out cal_done s1_18 s1_14 s1_0
+ s2_14 s2_13 s2_12 s2_11 s2_10 s2_9 s2_8 s2_7 s2_6 s2_5 s2_4 s2_3 s2_2 s2_1 s2_0 sh1 sh2 shb
+ tb6 tb5 tb4 tb3 tb2 tb1 tb0 t26 t25 t24 t23 t22 t21 t20 t16 t15 t14 t13 t12 t11 t10
+ d16 d15 d14 d13 d12 d11 d10 d26 d25 d24 d23 d22 d21 d20 cmp_clk cmp_en vdd vss sar_ctrl
.ends vga
