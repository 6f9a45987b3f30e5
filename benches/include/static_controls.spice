* static_controls: fixed logic levels

v_s1_0 s1_0 0 dc {vdd}
v_s1_14 s1_14 0 dc 0
v_s1_18 s1_18 0 dc 0
v_s2_0 s2_0 0 dc {vdd}
v_s2_1 s2_1 0 dc 0
v_s2_2 s2_2 0 dc 0
v_s2_3 s2_3 0 dc 0
v_s2_4 s2_4 0 dc 0
v_s2_5 s2_5 0 dc 0
v_s2_6 s2_6 0 dc 0
v_s2_7 s2_7 0 dc 0
v_s2_8 s2_8 0 dc 0
v_s2_9 s2_9 0 dc 0
v_s2_10 s2_10 0 dc 0
v_s2_11 s2_11 0 dc 0
v_s2_12 s2_12 0 dc 0
v_s2_13 s2_13 0 dc 0
v_s2_14 s2_14 0 dc 0
v_sh1 sh1 0 dc 0
v_sh2 sh2 0 dc 0
v_shb shb 0 dc 0
v_tb0 tb0 0 dc 0
v_tb1 tb1 0 dc 0
v_tb2 tb2 0 dc 0
v_tb3 tb3 0 dc 0
v_tb4 tb4 0 dc 0
v_tb5 tb5 0 dc 0
v_tb6 tb6 0 dc {vdd}
v_t20 t20 0 dc 0
v_t21 t21 0 dc 0
v_t22 t22 0 dc 0
v_t23 t23 0 dc 0
v_t24 t24 0 dc 0
v_t25 t25 0 dc 0
v_t26 t26 0 dc {vdd}
v_t10 t10 0 dc 0
v_t11 t11 0 dc 0
v_t12 t12 0 dc 0
v_t13 t13 0 dc 0
v_t14 t14 0 dc 0
v_t15 t15 0 dc 0
v_t16 t16 0 dc {vdd}
v_d10 d10 0 dc 0
v_d11 d11 0 dc 0
v_d12 d12 0 dc 0
v_d13 d13 0 dc 0
v_d14 d14 0 dc 0
v_d15 d15 0 dc 0
v_d16 d16 0 dc {vdd}
v_d20 d20 0 dc 0
v_d21 d21 0 dc 0
v_d22 d22 0 dc 0
v_d23 d23 0 dc 0
v_d24 d24 0 dc 0
v_d25 d25 0 dc 0
v_d26 d26 0 dc {vdd}
v_cmp_clk cmp_clk 0 dc 0
v_cmp_en cmp_en 0 dc 0
