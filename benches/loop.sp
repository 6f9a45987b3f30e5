loop: loop gains of the six opamp loops
.include $ROOT/cells/vga_analog.spice
vdd  vdd 0 {vdd}
* ---- bias as the bias block gives it (bench sources: each loop is judged alone)
ib1 vdd io1 dc 10u
ib2 vdd io2 dc 10u
ibb vdd iob dc 10u
idt1 vdd it1 dc 8u
idt2 vdd it2 dc 8u
idtb vdd itb dc 8u
vtr vtr 0 dc {0.55*vdd}
vcm1 vcm1 0 dc {vdd/2} ac 0
vcm2 vcm2 0 dc {vdd/2} ac 0
vcmb vcmb 0 dc {vdd/2} ac 0
vhi hi 0 dc {vdd}
* ---- source: 1 kohm a leg, common mode vdd/2, no signal
vsp sp 0 dc {vdd/2}
vsn sn 0 dc {vdd/2}
rsp sp vinp 1k
rsn sn vinn 1k
* ---- stage 1 at 0 dB; its loop opened between o1p/o1n and the string ends e1n/e1p
xs1 vinp vinn o1p o1n e1p e1n n1p n1n tp1 tn1 vtr vcm1 io1 hi 0 0 0 vdd 0 stage1_core
vpa1 e1n o1p dc 0 ac 0
vpb1 e1p o1n dc 0 ac 0
ipa1 0 e1n dc 0 ac 0
ipb1 0 e1p dc 0 ac 0
* ---- stage 2 at 0 dB
xl2 o1p o1n s2p s2n e2p e2n n2p n2n hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 ladder2
xo2 s2p s2n o2p o2n tp2 tn2 vtr vcm2 io2 vdd 0 ota
vpa2 e2n o2p dc 0 ac 0
vpb2 e2p o2n dc 0 ac 0
ipa2 0 e2n dc 0 ac 0
ipb2 0 e2p dc 0 ac 0
* ---- buffer
xlb o2p o2n sbp sbn ebp ebn 0 vdd 0 ladderb
xob sbp sbn obp obn tpb tnb vtr vcmb iob vdd 0 ota
vpab ebn obp dc 0 ac 0
vpbb ebp obn dc 0 ac 0
ipab 0 ebn dc 0 ac 0
ipbb 0 ebp dc 0 ac 0
clp obp 0 1p
cln obn 0 1p
* ---- the comparator's inputs load the outputs (powered down here); trim DACs at mid-code
xcmp obp obn 0 0 cmpo 0 vdd 0 comparator
xdt1 0 0 0 0 0 0 hi tp1 tn1 it1 vdd 0 dac7
xdt2 0 0 0 0 0 0 hi tp2 tn2 it2 vdd 0 dac7
xdtb 0 0 0 0 0 0 hi tpb tnb itb vdd 0 dac7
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
  * common mode, driven at the ota's vcm input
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
