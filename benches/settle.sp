settle: settling after every adjacent gain-code change, up and down, with unequal d2 codes
* The logic pins carry what sar_ctrl decodes out of calibration (generated drive,
* build/bench/settle_drive.spice from scripts/settle_drive.py, made by `make`): retained codes
* tb = t2 = t1 = d1 = 64 and the two d2 codes 63 (gains 0..14) and 66 (15..28), so each 14/15
* change also switches the d2 DAC across mid-code (six bits, the MSB among them); then the codes
* are swapped (66 below, 63 above) and 14 -> 15 -> 14 runs again: both orders of the d2 switch.
* Input: 20 mV differential DC through the 1 kohm legs, common mode vdd/2. Gain held 600 ns a
* code; 'final' is the mean of the last tenth of each hold (measure.settle), reltol 1e-5 (R11).
* Writes settle.dat (time vod gain); measure.settle prints settle_ns, the worst over all changes.
.include $ROOT/cells/vga.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/dut.spice
.include $ROOT/build/bench/settle_drive.spice
.option reltol=1e-5
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}
vsp sp 0 {vdd/2+10m}
vsn sn 0 {vdd/2-10m}
.save v(voutp) v(voutn) v(gain_rec)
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
