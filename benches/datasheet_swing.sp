datasheet_swing: output at 1 dB compression, 0 and 28 dB
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/static_controls.spice
.include $ROOT/benches/include/dut.spice
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}

* differential source about vdd/2: 0 to -span by 105 us, then a 200 us ramp to +span
vramp ramp 0 pwl(0 0 5u 0 105u -1 305u 1)
vcm  scm 0 {vdd/2}
esp  sp  scm ramp 0 0.5
esn  sn  scm ramp 0 -0.5
.save v(sp) v(sn) v(voutp) v(voutn) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"

foreach code 0 28
  * set the taps and the input span (V)
  let code = $code
  let s10 = $vhs*(code eq 0)
  let s114 = $vhs*(code eq 28)
  let s20 = $vhs*(code eq 0)
  let s214 = $vhs*(code eq 28)
  alter v_s1_0 dc = s10
  alter v_s1_14 dc = s114
  alter v_s2_0 dc = s20
  alter v_s2_14 dc = s214
  let span = 0.2 + (code eq 0) * ($vhs - 0.2)
  let half = span / 2
  alter @esp[gain] = half
  let half = -half
  alter @esn[gain] = half
  tran 0.1u 305u 0 0.25u

  * small-signal line from 1 us either side of zero input (1% of the ramp)
  let vid = v(sp) - v(sn)
  let vod = v(voutp) - v(voutn)
  meas tran vod0 find vod at=205u
  meas tran vod_a find vod at=204u
  meas tran vod_b find vod at=206u
  meas tran vid_a find vid at=204u
  meas tran vid_b find vid at=206u
  let g0 = (vod_b - vod_a) / (vid_b - vid_a)

  * distance above the line 1 dB under it: on the rising ramp it falls through zero at each
  * compression point
  let dev = (vod - vod0) - 0.891251 * g0 * vid
  let swing = vod - vod0
  meas tran dev_up find dev at=305u
  meas tran dev_down find dev at=105u
  meas tran end_up find swing at=305u
  meas tran end_down find swing at=105u
  meas tran vid_up find vid at=305u
  meas tran vid_down find vid at=105u
  let v1 = -db(end_up / (g0 * vid_up))
  let v2 = -db(end_down / (g0 * vid_down))
  let v3 = -end_down
  let v4 = db(g0)
  let v5 = vod0 * 1e3
  echo "end_up_$code = $&end_up"
  echo "end_down_$code = $&v3"
  echo "drop_up_db_$code = $&v1"
  echo "drop_down_db_$code = $&v2"
  echo "small_signal_db_$code = $&v4"
  echo "offset_mv_$code = $&v5"

  * compression points, where the span reaches them
  if dev_up < 0
    meas tran up find swing when dev=0 fall=1 from=206u
    echo "swing_up_$code = $&up"
  end
  if dev_down > 0
    meas tran down find swing when dev=0 fall=last from=105u to=204u
    let v6 = -down
    echo "swing_down_$code = $&v6"
  end
  wrdata swing_{$code}.dat vid vod
  destroy all
end
.endc
.end
