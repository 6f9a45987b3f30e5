supply: current enabled and powered down
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/dut.spice
.include $ROOT/build/logic/sar_ctrl_cells.spice
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
vclk clk   0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
ven  en    0 pwl(0 0 0.5u 0 0.505u {vdd} 2.5u {vdd} 2.505u 0)
vcs  cal_start 0 0
vg4 gain4 0 {vdd}
vg3 gain3 0 {vdd}
vg2 gain2 0 {vdd}
vg1 gain1 0 0
vg0 gain0 0 0
vsp sp 0 {vdd/2+10m}
vsn sn 0 {vdd/2-10m}
x2 clk rst_n en cal_start gain4 gain3 gain2 gain1 gain0 cmp_out cal_done s1_18 s1_14 s1_0
+ s2_14 s2_13 s2_12 s2_11 s2_10 s2_9 s2_8 s2_7 s2_6 s2_5 s2_4 s2_3 s2_2 s2_1 s2_0 sh1 sh2 shb
+ tb6 tb5 tb4 tb3 tb2 tb1 tb0 t26 t25 t24 t23 t22 t21 t20 t16 t15 t14 t13 t12 t11 t10
+ d16 d15 d14 d13 d12 d11 d10 d26 d25 d24 d23 d22 d21 d20 cmp_clk cmp_en vdd 0 sar_ctrl_cells
.save i(vdd) v(en) v(vdd)
* KLU: a third less CPU than the default solver here, the same figures
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* keep the record short: the 510 kit cells in transistors cost about 0.15 s a time point
tran 1n 5u 0 5n
let vh = v(vdd)
let idd = -i(vdd)
let en = v(en) / vh
wrdata supply.dat idd en
.endc
.end
