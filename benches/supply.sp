supply: current enabled and powered down
.include $ROOT/cells/vga_analog.spice
.include $ROOT/cells/vga.spice
.include $ROOT/build/logic/sar_ctrl_cells.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/top.spice
* power-up from 0 V in 50 ns, with no operating point: an operating point of the kit cells in
* transistors can leave latches metastable, drawing tens of uA until a clock edge
vdd  vdd  0 pwl(0 0 50n {vdd})
vref vref 0 pwl(0 0 50n {vdd})
vclk clk   0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
* three power-down spans, each judged over its second half: after power-up and reset, with no
* request; after a one-clock cal_start pulse just before en falls; with cal_start raised before
* en falls and held
ven  en    0 pwl(0 0 1.8u 0 1.805u {vdd} 2.95u {vdd} 2.955u 0 5.2u 0 5.205u {vdd} 5.6u {vdd}
+ 5.605u 0)
vcs  cal_start 0 pwl(0 0 2.75u 0 2.751u {vdd} 2.95u {vdd} 2.951u 0 5.35u 0 5.351u {vdd})
vg4 gain4 0 {vdd}
vg3 gain3 0 {vdd}
vg2 gain2 0 {vdd}
vg1 gain1 0 0
vg0 gain0 0 0
vsp sp 0 {vdd/2+10m}
vsn sn 0 {vdd/2-10m}
.save i(vdd) v(en) v(vdd) v(cal_start)
* KLU: a third less CPU than the default solver here, the same figures
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* keep the record short: the kit cells in transistors cost about 0.15 s a time point
tran 1n 7.8u 0 10n uic
let vh = v(vdd)
let idd = -i(vdd)
let en = v(en) / vh
let cs = v(cal_start) / vh
wrdata supply.dat idd en cs
.endc
.end
