ota_offset: opamp offset and trim step
.include $ROOT/benches/include/chip_bias.spice
.option reltol=1e-5 abstol=1e-13 vntol=1e-8

* supplies and bias
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}
vsb  sb   0 {vdd/2}
xcb vdd vref en ibias 0 chip_bias
xbias ibias en vcm vtr io1 io2 iob icmp id1 id2 itb it2 it1 vdd 0 bias

* unused bias outputs into resistive loads
ricm icmp 0 50k
rid1 id1 0 50k
rid2 id2 0 50k

* code bits (0/vdd levels), set by the control loop
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
vb6 b6 0 dc 0

* trim DACs and their output meters
xdt1 b0 b1 b2 b3 b4 b5 b6 dt1p dt1n it1 vdd 0 dac7
xdt2 b0 b1 b2 b3 b4 b5 b6 dt2p dt2n it2 vdd 0 dac7
xdtb b0 b1 b2 b3 b4 b5 b6 dtbp dtbn itb vdd 0 dac7
vm_t1p tp1 dt1p 0
vm_t1n tn1 dt1n 0
vm_t2p tp2 dt2p 0
vm_t2n tn2 dt2n 0
vm_tbp tpb dtbp 0
vm_tbn tnb dtbn 0

* stage-1, stage-2 and buffer otas
xo1 i1p i1n o1p o1n tp1 tn1 vtr vcm io1 vdd 0 ota
xo2 i2p i2n o2p o2n tp2 tn2 vtr vcm io2 vdd 0 ota
xob ibp ibn obp obn tpb tnb vtr vcm iob vdd 0 ota

* feedback networks (ideal, so the noise gain is exactly 2)
ri1p sb i1p 10k
rf1p o1n i1p 10k
ri1n sb i1n 10k
rf1n o1p i1n 10k
ri2p sb i2p 10k
rf2p o2n i2p 10k
ri2n sb i2n 10k
rf2n o2p i2n 10k
ribp sb ibp 10k
rfbp obn ibp 10k
ribn sb ibn 10k
rfbn obp ibn 10k
cl1p o1p 0 1.05p
cl1n o1n 0 1.05p
cl2p o2p 0 1.05p
cl2n o2n 0 1.05p
clbp obp 0 1.05p
clbn obn 0 1.05p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]
set vhs = "$&vh"
foreach code 0 63 64 127
  let c = $code
  let bit0 = $vhs*(c - 2*floor(c/2))
  let bit1 = $vhs*(floor(c/2) - 2*floor(c/4))
  let bit2 = $vhs*(floor(c/4) - 2*floor(c/8))
  let bit3 = $vhs*(floor(c/8) - 2*floor(c/16))
  let bit4 = $vhs*(floor(c/16) - 2*floor(c/32))
  let bit5 = $vhs*(floor(c/32) - 2*floor(c/64))
  let bit6 = $vhs*(floor(c/64) - 2*floor(c/128))
  alter vb0 dc = bit0
  alter vb1 dc = bit1
  alter vb2 dc = bit2
  alter vb3 dc = bit3
  alter vb4 dc = bit4
  alter vb5 dc = bit5
  alter vb6 dc = bit6
  op
  let code = $code
  let vi_o1 = (v(o1p) - v(o1n))/2
  let vi_o2 = (v(o2p) - v(o2n))/2
  let vi_ob = (v(obp) - v(obn))/2
  let i_o1 = i(vm_t1p) - i(vm_t1n)
  let i_o2 = i(vm_t2p) - i(vm_t2n)
  let i_ob = i(vm_tbp) - i(vm_tbn)
  wrdata ota_offset.dat code vi_o1 vi_o2 vi_ob i_o1 i_o2 i_ob
  unset wr_vecnames
  set appendwrite
  destroy all
end
.endc
.end
