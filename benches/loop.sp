loop: loop gains of the six opamp loops
.include $ROOT/cells/vga_analog.spice
.include $ROOT/benches/include/chip_bias.spice
.include $ROOT/benches/include/static_controls.spice
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}
xcb vdd vref en ibias 0 chip_bias

* source: 1 kohm a leg, common mode vdd/2, no signal
vsp sp 0 dc {vdd/2}
vsn sn 0 dc {vdd/2}
rsp sp vinp 1k
rsn sn vinn 1k

* the chain of vga_analog, its bias block and shared vcm divider inside, at 0 dB, trims at mid-code
xc vdd 0 vinp vinn obp obn ibias en s1_0 s1_14 s1_18 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7
+ s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 sh1 sh2 shb tb0 tb1 tb2 tb3 tb4 tb5 tb6 t20 t21 t22 t23
+ t24 t25 t26 t10 t11 t12 t13 t14 t15 t16 d10 d11 d12 d13 d14 d15 d16 d20 d21 d22 d23 d24 d25 d26
+ cmp_clk cmp_en cmp_out
+ o1p o1n e1p e1n o2p o2n e2p e2n ebp ebn vcm vcm1 vcm2 vcmb vga_chain
clp obp 0 1p
cln obn 0 1p

* differential breaks: each string end from the opposite opamp output
vpa1 e1n o1p dc 0 ac 0
vpb1 e1p o1n dc 0 ac 0
ipa1 0 e1n dc 0 ac 0
ipb1 0 e1p dc 0 ac 0
vpa2 e2n o2p dc 0 ac 0
vpb2 e2p o2n dc 0 ac 0
ipa2 0 e2n dc 0 ac 0
ipb2 0 e2p dc 0 ac 0
vpab ebn obp dc 0 ac 0
vpbb ebp obn dc 0 ac 0
ipab 0 ebn dc 0 ac 0
ipbb 0 ebp dc 0 ac 0

* common-mode breaks: in series between the shared divider and each opamp's vcm input
vcm1 vcm1 vcm dc 0 ac 0
vcm2 vcm2 vcm dc 0 ac 0
vcmb vcmb vcm dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach s 1 2 b
  * voltage injection
  alter vpa{$s} acmag=0.5
  alter vpb{$s} acmag=0.5
  alter vpb{$s} acphase=180
  ac dec 20 1k 3g
  let vo = v(o{$s}p) - v(o{$s}n)
  let vf = v(e{$s}n) - v(e{$s}p)
  let vo_re = real(vo)
  let vo_im = imag(vo)
  let vf_re = real(vf)
  let vf_im = imag(vf)
  wrdata loop_dm{$s}_v.dat vo_re vo_im vf_re vf_im
  alter vpa{$s} acmag=0
  alter vpb{$s} acmag=0

  * current injection
  alter ipa{$s} acmag=0.5
  alter ipb{$s} acmag=0.5
  alter ipb{$s} acphase=180
  ac dec 20 1k 3g
  let ir = i(vpa{$s}) - i(vpb{$s})
  let ir_re = real(ir)
  let ir_im = imag(ir)
  wrdata loop_dm{$s}_i.dat ir_re ir_im
  alter ipa{$s} acmag=0
  alter ipb{$s} acmag=0

  * common mode, injected in series with the opamp's vcm input
  alter vcm{$s} acmag=1
  ac dec 20 1k 3g
  let h = (v(o{$s}p) + v(o{$s}n)) / 2
  let h_re = real(h)
  let h_im = imag(h)
  wrdata loop_cm{$s}_h.dat h_re h_im
  alter vcm{$s} acmag=0
end
.endc
.end
