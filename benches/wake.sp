wake: calibrate, power down, wake
.include $ROOT/cells/vga_analog.spice
.include $ROOT/cells/vga.spice
.include $ROOT/benches/include/sar_ctrl_gates.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/top.spice
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
vclk clk   0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
ven  en    0 pwl(0 0 0.5u 0 0.505u {vdd} 24u {vdd} 24.005u 0 27u 0 27.005u {vdd} 30u {vdd} 30.005u 0
+ 33u 0 33.005u {vdd} 36u {vdd} 36.005u 0 39u 0 39.005u {vdd})
vcs  cal_start 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
* gain pins: 0 dB to 31 us, 14 dB (01110) to 37 us, then 28 dB (11100): changed while powered down
vg4 gain4 0 pwl(0 0 37u 0 37.001u {vdd})
vg3 gain3 0 pwl(0 0 31u 0 31.001u {vdd})
vg2 gain2 0 pwl(0 0 31u 0 31.001u {vdd})
vg1 gain1 0 pwl(0 0 31u 0 31.001u {vdd} 37u {vdd} 37.001u 0)
vg0 gain0 0 0
* source: +5 mV offset; +20 mV differential from 23.5 us (10 ns edges)
vsp sp 0 pwl(0 {vdd/2+2.5m} 23.5u {vdd/2+2.5m} 23.51u {vdd/2+12.5m})
vsn sn 0 pwl(0 {vdd/2-2.5m} 23.5u {vdd/2-2.5m} 23.51u {vdd/2-12.5m})
.save v(voutp) v(voutn) v(en) v(cal_done) v(vdd)
* KLU: a third less CPU than the default solver here, the same figures
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1% of 20 mV at 0 dB is below the default solver tolerance, so the run pauses before the first
* power-down and goes on at reltol 1e-5; the calibration before it needs no more than the default
stop when time > 23.8u
tran 1n 42u 0 5n
option reltol=1e-5
delete all
resume
let vh = v(vdd)
let vod = v(voutp) - v(voutn)
let en = v(en) / vh
let caldone = v(cal_done) / vh
let cm = (v(voutp) + v(voutn)) / 2 / vh
wrdata wake.dat vod en caldone cm
.endc
.end
