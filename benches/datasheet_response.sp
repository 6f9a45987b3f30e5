datasheet_response: frequency response at 0, 14 and 28 dB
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
foreach code 0 14 28
  * set the taps: stage 1 at 0 or 14 dB, stage 2 at 0 or 14 dB
  let code = $code
  let s10 = $vhs*(code lt 28)
  let s114 = $vhs*(code eq 28)
  let s20 = $vhs*(code eq 0)
  let s214 = $vhs*(code gt 0)
  alter v_s1_0 dc = s10
  alter v_s1_14 dc = s114
  alter v_s2_0 dc = s20
  alter v_s2_14 dc = s214

  * gain from the pins, 3 dB point from the lowest frequency
  ac dec 40 1k 1g
  let gdb = db((v(voutp) - v(voutn)) / (v(vinp) - v(vinn)))
  let lowf = gdb[0] - 3.0103
  let low = gdb[0]
  echo "gain_db_$code = $&low"
  meas ac f3db when gdb=lowf fall=1
  let bw = f3db / 1e6
  echo "bw_mhz_$code = $&bw"
  wrdata response_{$code}.dat gdb
  destroy all
end
.endc
.end
