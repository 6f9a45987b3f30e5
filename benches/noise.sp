noise: decision noise estimate at each set-up
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/static_controls.spice
.include $ROOT/benches/include/ac_stimulus.spice
.include $ROOT/benches/include/dut.spice

.include $ROOT/benches/include/comparator_alone.spice

* resistor noise check: 1 uA through each, poly and ideal
ipoly 0 rpoly dc 1u ac 1
xrpoly rpoly 0 0 sky130_fd_pr__res_high_po w=1.41 l=42
iideal 0 rideal dc 1u ac 1
rideal rideal 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]
set vhs = "$&vh"

* comparator on, strobe low
alter v_cmp_en dc = $vhs

* resistor check and the comparator alone
op
let r_poly_ohm = v(rpoly)/1u
let r_ideal_ohm = v(rideal)/1u
print r_poly_ohm r_ideal_ohm
noise v(rpoly) ipoly dec 10 100k 10meg
setplot previous
wrdata noise_rpoly.dat onoise_spectrum
noise v(rideal) iideal dec 10 100k 10meg
setplot previous
wrdata noise_rideal.dat onoise_spectrum
noise v(xcn.pop, xcn.pon) vcin dec 20 1k 10g
setplot previous
wrdata noise_cmp.dat onoise_spectrum inoise_spectrum
destroy all

foreach k 1 2 3 4 5 6
  * set the step's shorts and taps
  let k = $k
  let sh1 = $vhs*(k le 3)
  let sh2 = $vhs*(k le 2)
  let shb = $vhs*(k eq 1)
  let s10 = $vhs*((k eq 1) + (k eq 2) + (k eq 5))
  let s114 = $vhs*(k eq 6)
  let s118 = $vhs*((k eq 3) + (k eq 4))
  let s20 = $vhs*(k eq 1)
  let s214 = $vhs*(k ne 1)
  alter v_sh1 dc = sh1
  alter v_sh2 dc = sh2
  alter v_shb dc = shb
  alter v_s1_0 dc = s10
  alter v_s1_14 dc = s114
  alter v_s1_18 dc = s118
  alter v_s2_0 dc = s20
  alter v_s2_14 dc = s214
  set dac = tb
  if k eq 2
    set dac = t2
  end
  if k eq 3
    set dac = t1
  end
  if k eq 4
    set dac = d1
  end
  if k ge 5
    set dac = d2
  end

  * step the searched trim 60 -> 68 around mid-code
  alter v_{$dac}2 dc = $vhs
  alter v_{$dac}3 dc = $vhs
  alter v_{$dac}4 dc = $vhs
  alter v_{$dac}5 dc = $vhs
  alter v_{$dac}6 dc = 0
  op
  let vlo = v(voutp) - v(voutn)
  set vlos = "$&vlo"
  destroy all
  alter v_{$dac}2 dc = $vhs
  alter v_{$dac}3 dc = 0
  alter v_{$dac}4 dc = 0
  alter v_{$dac}5 dc = 0
  alter v_{$dac}6 dc = $vhs
  op
  let lsb = (v(voutp) - v(voutn) - $vlos)/8*1e3
  echo "lsb_mv_s$k = $&lsb"
  destroy all

  * output noise at mid-code (64)
  alter v_{$dac}2 dc = 0
  noise v(voutp, voutn) vsp dec 20 1k 10g
  setplot previous
  wrdata noise_s{$k}.dat onoise_spectrum
  destroy all
end
.endc
.end
