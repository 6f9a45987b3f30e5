bw: bandwidth at 28 dB
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/static_controls.spice
.include $ROOT/benches/include/ac_stimulus.spice
.include $ROOT/benches/include/dut.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
alter v_s1_0 dc=0
alter v_s1_14 dc=$vhs
alter v_s2_0 dc=0
alter v_s2_14 dc=$vhs
ac dec 40 100k 1g
let mag = mag((v(voutp) - v(voutn)) / (v(vinp) - v(vinn)))
wrdata bw.dat mag
.endc
.end
