calib: calibration, then offset and step gain
.include $ROOT/cells/vga_analog.spice
.include $ROOT/cells/vga.spice
.include $ROOT/benches/include/sar_ctrl_gates.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/top.spice
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
vclk clk   0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
ven  en    0 pwl(0 0 0.5u 0 0.505u {vdd})
vcs  cal_start 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
* gain pins: 0 dB until 28 us, 14 dB (01110) to 31 us, then 28 dB (11100)
vg4 gain4 0 pwl(0 0 31u 0 31.001u {vdd})
vg3 gain3 0 pwl(0 0 28u 0 28.001u {vdd})
vg2 gain2 0 pwl(0 0 28u 0 28.001u {vdd})
vg1 gain1 0 pwl(0 0 28u 0 28.001u {vdd} 31u {vdd} 31.001u 0)
vg0 gain0 0 0
* source: +5 mV offset; the 20 mV step (10 ns edges) in the second half of each gain's span
vsp sp 0 pwl(0 {vdd/2+2.5m} 26.5u {vdd/2+2.5m} 26.51u {vdd/2+12.5m} 28u {vdd/2+12.5m}
+ 28.01u {vdd/2+2.5m} 29.5u {vdd/2+2.5m} 29.51u {vdd/2+12.5m} 31u {vdd/2+12.5m}
+ 31.01u {vdd/2+2.5m} 32.5u {vdd/2+2.5m} 32.51u {vdd/2+12.5m})
vsn sn 0 pwl(0 {vdd/2-2.5m} 26.5u {vdd/2-2.5m} 26.51u {vdd/2-12.5m} 28u {vdd/2-12.5m}
+ 28.01u {vdd/2-2.5m} 29.5u {vdd/2-2.5m} 29.51u {vdd/2-12.5m} 31u {vdd/2-12.5m}
+ 31.01u {vdd/2-2.5m} 32.5u {vdd/2-2.5m} 32.51u {vdd/2-12.5m})
.save v(voutp) v(voutn) v(vinp) v(vinn) v(sp) v(sn) v(gain4) v(gain3) v(gain2) v(gain1) v(gain0)
+ v(cal_done) v(x1.sh1) v(x1.sh2) v(x1.shb) v(vdd) v(x1.xanalog.xc.n1p) v(x1.xanalog.xc.n1n)
+ v(x1.xanalog.xc.n2p) v(x1.xanalog.xc.n2n) v(x1.xanalog.xc.xlb.nbp) v(x1.xanalog.xc.xlb.nbn)
+ v(x1.tb0) v(x1.tb1) v(x1.tb2) v(x1.tb3) v(x1.tb4) v(x1.tb5) v(x1.tb6) v(x1.t20) v(x1.t21)
+ v(x1.t22) v(x1.t23) v(x1.t24) v(x1.t25) v(x1.t26) v(x1.t10) v(x1.t11) v(x1.t12) v(x1.t13)
+ v(x1.t14) v(x1.t15) v(x1.t16) v(x1.d10) v(x1.d11) v(x1.d12) v(x1.d13) v(x1.d14) v(x1.d15)
+ v(x1.d16) v(x1.d20) v(x1.d21) v(x1.d22) v(x1.d23) v(x1.d24) v(x1.d25) v(x1.d26)
* KLU: a third less CPU than the default solver here, the same figures
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 34u 0 10n
let vh = v(vdd)
let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
let gain = (16*v(gain4) + 8*v(gain3) + 4*v(gain2) + 2*v(gain1) + v(gain0)) / vh
let step = (v(sp) - v(sn) - 5m) / 20m
let caldone = v(cal_done) / vh
let sh1 = v(x1.sh1) / vh
let sh2 = v(x1.sh2) / vh
let shb = v(x1.shb) / vh
let vn1 = v(x1.xanalog.xc.n1p) - v(x1.xanalog.xc.n1n)
let vn2 = v(x1.xanalog.xc.n2p) - v(x1.xanalog.xc.n2n)
let vnb = v(x1.xanalog.xc.xlb.nbp) - v(x1.xanalog.xc.xlb.nbn)
let ctb = (64*v(x1.tb6) + 32*v(x1.tb5) + 16*v(x1.tb4) + 8*v(x1.tb3) + 4*v(x1.tb2) + 2*v(x1.tb1) + v(x1.tb0)) / vh
let ct2 = (64*v(x1.t26) + 32*v(x1.t25) + 16*v(x1.t24) + 8*v(x1.t23) + 4*v(x1.t22) + 2*v(x1.t21) + v(x1.t20)) / vh
let ct1 = (64*v(x1.t16) + 32*v(x1.t15) + 16*v(x1.t14) + 8*v(x1.t13) + 4*v(x1.t12) + 2*v(x1.t11) + v(x1.t10)) / vh
let cd1 = (64*v(x1.d16) + 32*v(x1.d15) + 16*v(x1.d14) + 8*v(x1.d13) + 4*v(x1.d12) + 2*v(x1.d11) + v(x1.d10)) / vh
let cd2 = (64*v(x1.d26) + 32*v(x1.d25) + 16*v(x1.d24) + 8*v(x1.d23) + 4*v(x1.d22) + 2*v(x1.d21) + v(x1.d20)) / vh
wrdata calib.dat vod vid gain step caldone sh1 sh2 shb vn1 vn2 vnb ctb ct2 ct1 cd1 cd2
.endc
.end
