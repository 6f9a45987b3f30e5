gain: gain at every code, 100 kHz
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/static_controls.spice
.include $ROOT/benches/include/ac_stimulus.spice
.include $ROOT/benches/include/dut.spice
* KLU: a third less CPU than the default solver here, the same figures
.option klu
.control
set num_threads=1
op
let vh = v(vdd)
set vhs = "$&vh"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  if $code > 14
    let t = $code - 14
    alter v_s1_0 dc=0
    alter v_s1_14 dc=$vhs
  else
    let t = $code
    alter v_s1_0 dc=$vhs
    alter v_s1_14 dc=0
  end
  set ts = "$&t"
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter v_s2_$j dc=0
  end
  alter v_s2_$ts dc=$vhs
  ac lin 1 100k 100k
  let g = db(mag((v(voutp) - v(voutn)) / (v(vinp) - v(vinn))))
  let gs = db(mag((v(voutp) - v(voutn)) / (v(sp) - v(sn))))
  echo "gdb_$code = $&g"
  echo "gsdb_$code = $&gs"
end
.endc
.end
