* ladder2: stage 2 string, taps and input short

.subckt ladder2 inp inn sump sumn endp endn np nn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 sh vdd vss

* W = 2.85 um: a head's mismatch (3.7 % of 115 ohm) stays small against each segment. R0 5 k and the
* 0 dB feedback part 18 k are short pieces (4 and 15 devices), so each tap's input and feedback
* sides carry near equal shares of head resistance and the gain holds across the res corners.
* Each tap is placed above its nominal gain by the stage's own loss there in the gain bench at
* tt (0.001 dB at 1 dB to 0.036 dB at 14 dB), since the opamp's finite loop gain takes more as
* the noise gain rises.
xr0p1 inp r0p1 vss sky130_fd_pr__res_high_po w=2.85 l=9.72
xr0p2 r0p1 r0p2 vss sky130_fd_pr__res_high_po w=2.85 l=9.72
xr0p3 r0p2 r0p3 vss sky130_fd_pr__res_high_po w=2.85 l=9.72
xr0p4 r0p3 np vss sky130_fd_pr__res_high_po w=2.85 l=9.72
xr0n1 inn r0n1 vss sky130_fd_pr__res_high_po w=2.85 l=9.72
xr0n2 r0n1 r0n2 vss sky130_fd_pr__res_high_po w=2.85 l=9.72
xr0n3 r0n2 r0n3 vss sky130_fd_pr__res_high_po w=2.85 l=9.72
xr0n4 r0n3 nn vss sky130_fd_pr__res_high_po w=2.85 l=9.72

* side p: N, the 14 dB tap 1 k above it, 1 dB a segment down to 0 dB, feedback part to endp
xra14p np   a14p vss sky130_fd_pr__res_high_po w=2.85 l=7.52    $ x14 = 1.00 k
xra13p a14p a13p vss sky130_fd_pr__res_high_po w=2.85 l=4.03    $ 602 ohm: 14 -> 13 dB
xra12p a13p a12p vss sky130_fd_pr__res_high_po w=2.85 l=4.43    $ 648 ohm
xra11p a12p a11p vss sky130_fd_pr__res_high_po w=2.85 l=4.84    $ 694 ohm
xra10p a11p a10p vss sky130_fd_pr__res_high_po w=2.85 l=5.23    $ 739 ohm
xra9p  a10p a9p  vss sky130_fd_pr__res_high_po w=2.85 l=5.63    $ 784 ohm
xra8p  a9p  a8p  vss sky130_fd_pr__res_high_po w=2.85 l=6.02    $ 829 ohm
xra7p  a8p  a7p  vss sky130_fd_pr__res_high_po w=2.85 l=6.39    $ 871 ohm
xra6p  a7p  a6p  vss sky130_fd_pr__res_high_po w=2.85 l=6.73    $ 910 ohm
xra5p  a6p  a5p  vss sky130_fd_pr__res_high_po w=2.85 l=7.04    $ 945 ohm
xra4p  a5p  a4p  vss sky130_fd_pr__res_high_po w=2.85 l=7.31    $ 976 ohm
xra3p  a4p  a3p  vss sky130_fd_pr__res_high_po w=2.85 l=7.53    $ 1001 ohm
xra2p  a3p  a2p  vss sky130_fd_pr__res_high_po w=2.85 l=7.71    $ 1022 ohm
xra1p  a2p  a1p  vss sky130_fd_pr__res_high_po w=2.85 l=7.83    $ 1035 ohm
xra0p  a1p  a0p  vss sky130_fd_pr__res_high_po w=2.85 l=7.89    $ 1042 ohm: x0 = 13.10 k
xrf1p a0p fp1 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf2p fp1 fp2 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf3p fp2 fp3 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf4p fp3 fp4 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf5p fp4 fp5 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf6p fp5 fp6 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf7p fp6 fp7 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf8p fp7 fp8 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf9p fp8 fp9 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf10p fp9 fp10 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf11p fp10 fp11 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf12p fp11 fp12 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf13p fp12 fp13 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf14p fp13 fp14 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf15p fp14 endp vss sky130_fd_pr__res_high_po w=2.85 l=9.34

* side n
xra14n nn   a14n vss sky130_fd_pr__res_high_po w=2.85 l=7.52
xra13n a14n a13n vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xra12n a13n a12n vss sky130_fd_pr__res_high_po w=2.85 l=4.43
xra11n a12n a11n vss sky130_fd_pr__res_high_po w=2.85 l=4.84
xra10n a11n a10n vss sky130_fd_pr__res_high_po w=2.85 l=5.23
xra9n  a10n a9n  vss sky130_fd_pr__res_high_po w=2.85 l=5.63
xra8n  a9n  a8n  vss sky130_fd_pr__res_high_po w=2.85 l=6.02
xra7n  a8n  a7n  vss sky130_fd_pr__res_high_po w=2.85 l=6.39
xra6n  a7n  a6n  vss sky130_fd_pr__res_high_po w=2.85 l=6.73
xra5n  a6n  a5n  vss sky130_fd_pr__res_high_po w=2.85 l=7.04
xra4n  a5n  a4n  vss sky130_fd_pr__res_high_po w=2.85 l=7.31
xra3n  a4n  a3n  vss sky130_fd_pr__res_high_po w=2.85 l=7.53
xra2n  a3n  a2n  vss sky130_fd_pr__res_high_po w=2.85 l=7.71
xra1n  a2n  a1n  vss sky130_fd_pr__res_high_po w=2.85 l=7.83
xra0n  a1n  a0n  vss sky130_fd_pr__res_high_po w=2.85 l=7.89
xrf1n a0n fn1 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf2n fn1 fn2 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf3n fn2 fn3 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf4n fn3 fn4 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf5n fn4 fn5 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf6n fn5 fn6 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf7n fn6 fn7 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf8n fn7 fn8 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf9n fn8 fn9 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf10n fn9 fn10 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf11n fn10 fn11 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf12n fn11 fn12 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf13n fn12 fn13 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf14n fn13 fn14 vss sky130_fd_pr__res_high_po w=2.85 l=9.34
xrf15n fn14 endn vss sky130_fd_pr__res_high_po w=2.85 l=9.34

* ---- tap switches, side p then side n (gk closes the k dB tap onto the summing node)
xs0p  a0p  sump g0  vdd vss ladder2_tap
xs1p  a1p  sump g1  vdd vss ladder2_tap
xs2p  a2p  sump g2  vdd vss ladder2_tap
xs3p  a3p  sump g3  vdd vss ladder2_tap
xs4p  a4p  sump g4  vdd vss ladder2_tap
xs5p  a5p  sump g5  vdd vss ladder2_tap
xs6p  a6p  sump g6  vdd vss ladder2_tap
xs7p  a7p  sump g7  vdd vss ladder2_tap
xs8p  a8p  sump g8  vdd vss ladder2_tap
xs9p  a9p  sump g9  vdd vss ladder2_tap
xs10p a10p sump g10 vdd vss ladder2_tap
xs11p a11p sump g11 vdd vss ladder2_tap
xs12p a12p sump g12 vdd vss ladder2_tap
xs13p a13p sump g13 vdd vss ladder2_tap
xs14p a14p sump g14 vdd vss ladder2_tap
xs0n  a0n  sumn g0  vdd vss ladder2_tap
xs1n  a1n  sumn g1  vdd vss ladder2_tap
xs2n  a2n  sumn g2  vdd vss ladder2_tap
xs3n  a3n  sumn g3  vdd vss ladder2_tap
xs4n  a4n  sumn g4  vdd vss ladder2_tap
xs5n  a5n  sumn g5  vdd vss ladder2_tap
xs6n  a6n  sumn g6  vdd vss ladder2_tap
xs7n  a7n  sumn g7  vdd vss ladder2_tap
xs8n  a8n  sumn g8  vdd vss ladder2_tap
xs9n  a9n  sumn g9  vdd vss ladder2_tap
xs10n a10n sumn g10 vdd vss ladder2_tap
xs11n a11n sumn g11 vdd vss ladder2_tap
xs12n a12n sumn g12 vdd vss ladder2_tap
xs13n a13n sumn g13 vdd vss ladder2_tap
xs14n a14n sumn g14 vdd vss ladder2_tap

* ---- input short across N2+ / N2- (plan: Rsw <= 0.1 R0 = 500 ohm)
xsh np nn sh vdd vss ladder2_short

* ---- estimated wire loads: the summing nodes run the length of the string
cw_sp sump vss 30f   $ wire load estimate: 15 taps along the string
cw_sn sumn vss 30f   $ wire load estimate
cw_np np   vss 10f   $ wire load estimate: N2 with the DAC line
cw_nn nn   vss 10f   $ wire load estimate
.ends ladder2

* Tap switch: lvt transmission gate, its own inverter; small, since 15 hang on each summing node.
.subckt ladder2_tap a b ctl vdd vss
xip ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ ~1.3 kohm at ss_cold; 14 off switches load the node
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ lvt: conducts at mid-rail, ss_cold
.ends ladder2_tap

* Input short: Rsw <= 0.1 * R0 keeps the leak of the stage ahead small during the t2 and tb searches.
.subckt ladder2_short a b ctl vdd vss
xip ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ inverter sized for the larger gates
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ with the pfet 480 ohm at tt, 2.2 to 2.4 kohm at ss_cold
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ladder2_short
