datasheet_noise: input-referred noise at 0, 14 and 28 dB
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/static_controls.spice
.include $ROOT/benches/include/ac_stimulus.spice
.include $ROOT/benches/include/dut.spice

* the source legs' own noise: 2 kohm alone, at the same temperature
iref 0 rref dc 0 ac 1
rref rref 0 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"

* drive from vsp alone, so the input-referred noise is that of the differential source voltage
alter @vsp[acmag] = 1
alter @vsn[acmag] = 0

* source legs: spot at 100 kHz (point 40 of the grid) and total over 1 kHz to 10 MHz
noise v(rref) iref dec 20 1k 10meg
let total = onoise_total
set src_total = "$&total"
setplot previous
let spot = onoise_spectrum[40]
set src_spot = "$&spot"
let f = frequency[40]
if abs(f - 100k) > 1
  echo "Error: the noise grid misses 100 kHz"
end
let v1 = spot * 1e9
let v2 = $src_total * 1e6
echo "src_spot_nv = $&v1"
echo "src_uv = $&v2"
destroy all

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

  * totals over 1 kHz to 10 MHz, spots at 100 kHz
  noise v(voutp, voutn) vsp dec 20 1k 10meg
  let in_total = inoise_total
  let out_total = onoise_total
  set in_total = "$&in_total"
  set out_total = "$&out_total"
  setplot previous
  let in_spot = inoise_spectrum[40]
  let out_spot = onoise_spectrum[40]
  let v1 = in_spot * 1e9
  let v2 = $in_total * 1e6
  let v3 = $out_total * 1e6
  let v4 = db(out_spot / in_spot)
  let v5 = sqrt(in_spot^2 - $src_spot^2) * 1e9
  let v6 = sqrt($in_total^2 - $src_total^2) * 1e6
  echo "in_spot_nv_$code = $&v1"
  echo "in_uv_$code = $&v2"
  echo "out_uv_$code = $&v3"
  echo "noise_gain_db_$code = $&v4"
  echo "vga_spot_nv_$code = $&v5"
  echo "vga_uv_$code = $&v6"
  wrdata noise_{$code}.dat inoise_spectrum onoise_spectrum
  destroy all
end
.endc
.end
