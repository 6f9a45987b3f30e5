* ota: fully differential two-stage Miller opamp

.subckt ota inp inn outp outn trp trn vtr vcm ib vdd vss

* bias mirrors: m copies of one 2.8/0.5 unit (about 9 uA each at tt), since devices of unlike
* finger counts take unlike corner shifts in these models
xmb0  ib   ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ diode, small gate area on ib for the wake
xmt   t    ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=12 mult=12   $ tail 109 uA: pair 2 x 42, replicas 21, cascode bias 5
xms1  outp ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=25 mult=25   $ 247 uA: gm2 2 mS into 1 pF and the feedback string
xms2  outn ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=25 mult=25
xmet  te   ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=3 mult=3   $ CMFB tail 27 uA: 14 uA a side, what the fixed loads leave
xmat1 sa1  ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=2 mult=2   $ aux tail 18 uA, above the largest trim swing
xmat2 sa2  ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=2 mult=2
xmbq  vbq  ib vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ 4.6 uA cascode reference
xmbqd vbq vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias: a battery above the tail node, so the pair keeps 0.23 V of Vds at any input level
xmir  vcas vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd  vcas vcas bb vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98   $ the cascodes' current density
xrb   bb   t  vss sky130_fd_pr__res_high_po w=0.69 l=105   $ 50 k: the pair's Vds

* input pair: 4 units a side, 10.5 uA each (gm/Id 20, gm 0.84 mS a side); 20 um2 a side gives
* 1.9 mV offset sigma, and its 0.1 pF keeps the summing-node pole above 140 MHz
xm1p0 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n0 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n1 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p2 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n2 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p3 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n3 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replicas: two more pair units, cascoded like the pair so they carry exactly one unit's current;
* the fixed loads follow them, so the CMFB pair stays balanced at every corner
xmr1  dr inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr2  dr inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcr  vbp vcas dr vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ the pair cascodes' density at 21 uA

* cascodes
xmc1  a1 vcas d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 60 uA: pair and aux
xmc2  a2 vcas d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first-stage loads: Vsd is the second stage's Vsg, 0.39 V at fs, 1.98 V, 85 C, so each load's Vdsat
* stays near 0.15 to 0.19 V (0.2 V of margin there) and its gds stays low
xmbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10   $ replica diode, 21 uA
xmf1  a1  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=22 mult=22   $ fixed part 46 uA
xmf2  a2  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=22 mult=22
xml1  a1 vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8   $ CMFB part 14 uA; L = 1.5 keeps the CM pole high
xml2  a2 vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8

* auxiliary trim pair on the pair's drains, degenerated so the trim is linear over its span
xma1  d1 trp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 18 uA, gm 0.37 mS: 2/gm = 5.3 k
xma2  d2 trn sa2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd   sa1 sa2 vss sky130_fd_pr__res_high_po w=0.69 l=42   $ Rd 20 k
xrt1a trp rt1 vss sky130_fd_pr__res_high_po w=0.69 l=97   $ Rt 92 k a side: 0.24 mV a code input-referred with 15.6 nA units
xrt1b rt1 vtr vss sky130_fd_pr__res_high_po w=0.69 l=97
xrt2a trn rt2 vss sky130_fd_pr__res_high_po w=0.69 l=97
xrt2b rt2 vtr vss sky130_fd_pr__res_high_po w=0.69 l=97

* second stage
xmo1  outp a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=6 ad=26.1 as=26.1 pd=183.5 ps=183.5   $ 247 uA, gm2 2 mS
xmo2  outn a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=6 ad=26.1 as=26.1 pd=183.5 ps=183.5

* Miller compensation: Cc 1.2 pF; Rz 2.9 k puts the zero near 55 MHz. With stage 1 extracted,
* Cc 1.07 pF left its loop 47 deg at ss, 1.62 V, -40 C with passives low; an Rz of 3.5 k lifts the
* buffer's loop gain (gm1 Rz beta) above 0 dB at high frequency (31 deg at ss_cold)
xrz1  a1 z1 vss sky130_fd_pr__res_high_po w=1.41 l=11.5
xrz2  a2 z2 vss sky130_fd_pr__res_high_po w=1.41 l=11.5
xcc1  z1 outp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xcc2  z2 outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* CMFB: resistive sense into an error pair against vcm
xrs1  outp vs vss sky130_fd_pr__res_high_po w=0.69 l=126   $ 60 k: a light load on the outputs
xrs2  outn vs vss sky130_fd_pr__res_high_po w=0.69 l=126
xcs1  outp vs sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ cancels the sense node's pole
xcs2  outn vs sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xme1  vcmfb vs  te vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ lvt: works at vcm = 0.81 V
xme2  ve2   vcm te vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmed1 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8   $ 1:1 to the CMFB loads
xmed2 ve2   ve2   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8

* power-down detector: x high when ib = 0
xmpd1 x  ib  vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ 2.4 uA sink against a pull-up under 0.6 uA
xmpd2a x  vss xm  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2b xm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd3 y  x   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd4 y  x   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-ups, on only when ib = 0: second stage and loads off, outputs left floating
xmpu0 a1    y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu1 a2    y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu2 vcmfb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu3 vbp   y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu4 vbq   y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ota
