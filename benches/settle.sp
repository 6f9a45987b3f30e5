settle: adjacent gain-code changes
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/dut.spice
.include $ROOT/build/bench/settle_drive.spice
* 1% of 20 mV at 0 dB is below the default solver tolerance
.option reltol=1e-5
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}
vsp sp 0 {vdd/2+10m}
vsn sn 0 {vdd/2-10m}
.save v(voutp) v(voutn) v(gain_rec)
* KLU: a third less CPU than the default solver here, the same figures
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&settle_tend 0 2n
let vod = v(voutp) - v(voutn)
let gain = v(gain_rec)
wrdata settle.dat vod gain
.endc
.end
