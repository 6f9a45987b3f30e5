dac_steps: trim DAC current at every code
.include $ROOT/benches/include/chip_bias.spice
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* supplies and bias
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}
vsrc src  0 {vdd/2}
xcb vdd vref en ibias 0 chip_bias
xbias ibias en vcm vtr io1 io2 iob icmp id1 id2 itb it2 it1 vdd 0 bias

* unused bias outputs into resistive loads
rio1 io1 0 50k
rio2 io2 0 50k
riob iob 0 50k
ricm icmp 0 50k

* code bits from the swept code (0/vdd levels)
vcode code 0 dc 0
bb0 b0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bb1 b1 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bb2 b2 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bb3 b3 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
bb4 b4 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
bb5 b5 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 32) - 2 * floor((floor(v(code) + 0.5)) / 64))
bb6 b6 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 64) - 2 * floor((floor(v(code) + 0.5)) / 128))

* the five DACs
xdt1 b0 b1 b2 b3 b4 b5 b6 ot1p ot1n it1 vdd 0 dac7
xdt2 b0 b1 b2 b3 b4 b5 b6 ot2p ot2n it2 vdd 0 dac7
xdtb b0 b1 b2 b3 b4 b5 b6 otbp otbn itb vdd 0 dac7
xdd1 b0 b1 b2 b3 b4 b5 b6 od1p od1n id1 vdd 0 dac7
xdd2 b0 b1 b2 b3 b4 b5 b6 od2p od2n id2 vdd 0 dac7

* output meters
vm_t1p tp1 ot1p 0
vm_t1n tn1 ot1n 0
vm_t2p tp2 ot2p 0
vm_t2n tn2 ot2n 0
vm_tbp tpb otbp 0
vm_tbn tnb otbn 0
vm_d1p n1p od1p 0
vm_d1n n1n od1n 0
vm_d2p n2p od2p 0
vm_d2n n2n od2n 0

* t loads: the ota's trim resistors (92 k a side)
xrt1pa tp1 rt1p vtr res_pair
xrt1na tn1 rt1n vtr res_pair
xrt2pa tp2 rt2p vtr res_pair
xrt2na tn2 rt2n vtr res_pair
xrtbpa tpb rtbp vtr res_pair
xrtbna tnb rtbn vtr res_pair
.subckt res_pair a m b
xra a m 0 sky130_fd_pr__res_high_po w=0.69 l=97
xrb m b 0 sky130_fd_pr__res_high_po w=0.69 l=97
.ends res_pair

* d1 loads: R0 (4 k) and the 1 kohm source
xr0d1p n1p s1p 0 sky130_fd_pr__res_high_po w=1 l=11.145
xr0d1n n1n s1n 0 sky130_fd_pr__res_high_po w=1 l=11.145
rs1p s1p src 1k
rs1n s1n src 1k

* d2 loads: R0 (5 k) from stage 1's output
xr0d2p n2p src 0 sky130_fd_pr__res_high_po w=1 l=14.224
xr0d2n n2n src 0 sky130_fd_pr__res_high_po w=1 l=14.224

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 127 1
let code = v(code)
let i_t1 = i(vm_t1p) - i(vm_t1n)
let i_t2 = i(vm_t2p) - i(vm_t2n)
let i_tb = i(vm_tbp) - i(vm_tbn)
let i_d1 = i(vm_d1p) - i(vm_d1n)
let i_d2 = i(vm_d2p) - i(vm_d2n)
let v_t1p = v(ot1p)
let v_t1n = v(ot1n)
let v_t2p = v(ot2p)
let v_t2n = v(ot2n)
let v_tbp = v(otbp)
let v_tbn = v(otbn)
let v_d1p = v(od1p)
let v_d1n = v(od1n)
let v_d2p = v(od2p)
let v_d2n = v(od2n)
wrdata dac_steps.dat code i_t1 i_t2 i_tb i_d1 i_d2 v_t1p v_t1n v_t2p v_t2n v_tbp v_tbn v_d1p v_d1n v_d2p v_d2n
.endc
.end
