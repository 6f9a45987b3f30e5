calib: calibration, then offset and step gain
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/dut.spice
.include $ROOT/benches/include/logic_cosim.spice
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
+ v(cal_done) v(sh1) v(sh2) v(shb) v(vdd) v(x1.xc.n1p) v(x1.xc.n1n) v(x1.xc.n2p) v(x1.xc.n2n)
+ v(x1.xc.xlb.nbp) v(x1.xc.xlb.nbn) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(t20) v(t21)
+ v(t22) v(t23) v(t24) v(t25) v(t26) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(d10)
+ v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26)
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
let sh1 = v(sh1) / vh
let sh2 = v(sh2) / vh
let shb = v(shb) / vh
let vn1 = v(x1.xc.n1p) - v(x1.xc.n1n)
let vn2 = v(x1.xc.n2p) - v(x1.xc.n2n)
let vnb = v(x1.xc.xlb.nbp) - v(x1.xc.xlb.nbn)
let ctb = (64*v(tb6) + 32*v(tb5) + 16*v(tb4) + 8*v(tb3) + 4*v(tb2) + 2*v(tb1) + v(tb0)) / vh
let ct2 = (64*v(t26) + 32*v(t25) + 16*v(t24) + 8*v(t23) + 4*v(t22) + 2*v(t21) + v(t20)) / vh
let ct1 = (64*v(t16) + 32*v(t15) + 16*v(t14) + 8*v(t13) + 4*v(t12) + 2*v(t11) + v(t10)) / vh
let cd1 = (64*v(d16) + 32*v(d15) + 16*v(d14) + 8*v(d13) + 4*v(d12) + 2*v(d11) + v(d10)) / vh
let cd2 = (64*v(d26) + 32*v(d25) + 16*v(d24) + 8*v(d23) + 4*v(d22) + 2*v(d21) + v(d20)) / vh
wrdata calib.dat vod vid gain step caldone sh1 sh2 shb vn1 vn2 vnb ctb ct2 ct1 cd1 cd2
.endc
.end
