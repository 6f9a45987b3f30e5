* model_dut: the behavioural model where benches/include/dut.spice puts the circuit
rsp sp vinp 1k
rsn sn vinn 1k
vvn cmp_vn 0 dc 0
xcb vdd vref en ibias 0 chip_bias
nvga vdd 0 vinp vinn voutp voutn ibias en s1_0 s1_14 s1_18 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8
+ s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 sh1 sh2 shb tb0 tb1 tb2 tb3 tb4 tb5 tb6 t20 t21 t22 t23 t24
+ t25 t26 t10 t11 t12 t13 t14 t15 t16 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ cmp_clk cmp_en cmp_out cmp_vn vgam
clp voutp 0 1p
cln voutn 0 1p
