* sar_ctrl_gates: the kit-cell netlist of sar_ctrl in Icarus

* The netlist is Yosys's, simulated with the kit's functional cell models (make logic); every
* flop and latch takes 1 ns from clock or reset to output and the gates none. The bridges add
* 0.1 ns at the inputs and 0.1 ns at the outputs, which drive the analog pins with 1 ns edges.
* An unknown output is driven low. Outputs are unknown only in the first nanosecond, before the
* power-up reset reaches the flops; the Icarus reset test fails on any other.
.subckt sar_ctrl clk rst_n en cal_start gain4 gain3 gain2 gain1 gain0 cmp cal_done s1_18 s1_14 s1_0
+ s2_14 s2_13 s2_12 s2_11 s2_10 s2_9 s2_8 s2_7 s2_6 s2_5 s2_4 s2_3 s2_2 s2_1 s2_0 sh1 sh2 shb
+ tb6 tb5 tb4 tb3 tb2 tb1 tb0 t26 t25 t24 t23 t22 t21 t20 t16 t15 t14 t13 t12 t11 t10
+ d16 d15 d14 d13 d12 d11 d10 d26 d25 d24 d23 d22 d21 d20 cmp_clk cmp_en vdd vss
.model gates_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model gates_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model gates_vvp d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/logic/sar_ctrl_gates.vvp"]

* inputs
ain [ cmp gain4 gain3 gain2 gain1 gain0 cal_start en rst_n clk ]
+ [ d_cmp d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_cal_start d_en d_rst_n d_clk ] gates_in

* logic
agates [ d_cmp d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_cal_start d_en d_rst_n d_clk ]
+ [ d_cmp_en d_cmp_clk d_d26 d_d25 d_d24 d_d23 d_d22 d_d21 d_d20 d_d16 d_d15 d_d14 d_d13 d_d12
+ d_d11 d_d10 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21
+ d_t20 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_shb d_sh2 d_sh1 d_s2_14 d_s2_13 d_s2_12
+ d_s2_11 d_s2_10 d_s2_9 d_s2_8 d_s2_7 d_s2_6 d_s2_5 d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0 d_s1_18
+ d_s1_14 d_s1_0 d_cal_done ] gates_vvp

* outputs
aout [ d_cmp_en d_cmp_clk d_d26 d_d25 d_d24 d_d23 d_d22 d_d21 d_d20 d_d16 d_d15 d_d14 d_d13
+ d_d12 d_d11 d_d10 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t26 d_t25 d_t24 d_t23 d_t22
+ d_t21 d_t20 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_shb d_sh2 d_sh1 d_s2_14 d_s2_13
+ d_s2_12 d_s2_11 d_s2_10 d_s2_9 d_s2_8 d_s2_7 d_s2_6 d_s2_5 d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0
+ d_s1_18 d_s1_14 d_s1_0 d_cal_done ]
+ [ cmp_en cmp_clk d26 d25 d24 d23 d22 d21 d20 d16 d15 d14 d13 d12 d11 d10 t16 t15 t14 t13 t12
+ t11 t10 t26 t25 t24 t23 t22 t21 t20 tb6 tb5 tb4 tb3 tb2 tb1 tb0 shb sh2 sh1 s2_14 s2_13 s2_12
+ s2_11 s2_10 s2_9 s2_8 s2_7 s2_6 s2_5 s2_4 s2_3 s2_2 s2_1 s2_0 s1_18 s1_14 s1_0 cal_done ]
+ gates_out
.ends sar_ctrl
