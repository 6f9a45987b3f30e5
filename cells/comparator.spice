* comparator: preamp, StrongARM latch, SR latch

.subckt comparator inp inn clk en out ib vdd vss

* ---- enable: enb for the bias switch; the strobe is clk AND en
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg1p ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ NAND(clk, en)
xg2p ck1 en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg1n ck1 clk gm  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2n gm  en  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg3p ck  ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ strobe driver: the tail and four resets
xg3n ck  ck1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- bias: series switch, diode, 1:1 tail mirror (10 uA)
xsw  ib  en  ibd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ opens with en = 0
xsd  ibd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ties the gate line low when off
xmd  ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ diode, L = 1 for matching with the tail
xmt  tp  ibd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ tail 10 uA

* ---- preamp: lvt pair in weak inversion (gm 0.14 mS a side), poly loads 2 x 40 k a side (gain
* 8.4 at tt in the noise sweep, output common mode vdd - 0.4 V, still above the StrongARM pair's
* threshold at 1.62 V; pole 3.5 ns in an .ac run at tt, settled long before the strobe)
xp1  pon inp tp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=4 ad=8.7 as=17.4 pd=65.8 ps=131.6  $ 120 um2 a side for matching
xp2  pop inn tp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=4 ad=8.7 as=17.4 pd=65.8 ps=131.6
xrl1 vdd rl1 vss sky130_fd_pr__res_high_po w=1.41 l=172.51     $ 40 k, W 1.41 for matching
xrl1b rl1 pon vss sky130_fd_pr__res_high_po w=1.41 l=172.51    $ 40 k: 80 k a side
xrl2 vdd rl2 vss sky130_fd_pr__res_high_po w=1.41 l=172.51     $ 40 k
xrl2b rl2 pop vss sky130_fd_pr__res_high_po w=1.41 l=172.51    $ 40 k

* ---- StrongARM: pop > pon (inp > inn) discharges dl first, so ql falls
xsa  ns  ck  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ tail switch
xil  dl  pop ns  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32   $ pair 4 um2: its offset (about 2.6 mV) divides by the preamp gain
xir  dr  pon ns  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xnl  ql  qr  dl  vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ cross-coupled pair, 1.2 um2 (2/0.15 gave 14 mV sigma of dVgs)
xnr  qr  ql  dr  vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl  ql  qr  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr  qr  ql  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl  ql  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ resets
xrr  qr  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdl dl  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdr dr  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- equal inverters on ql and qr: both latch nodes see the same load whatever the SR latch
* holds (a NAND latch read directly gave a history-dependent offset of about 5 mV)
xilp sl  ql  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiln sl  ql  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xirp sr  qr  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xirn sr  qr  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- SR latch (NOR pair): sl high (ql fell) sets q; both low (reset phase) holds
xa1p a1  sr  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa2p q   qb  a1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa1n q   sr  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2n q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p b1  sl  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xb2p qb  q   b1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xb1n qb  sl  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2n qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- output buffer (two inverters) into the logic bridge
xo1p qx  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1n qx  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p out qx  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n out qx  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends comparator
