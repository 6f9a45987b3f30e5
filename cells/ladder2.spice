* ladder2: the second gain stage's resistor network, 0 to 14 dB in 1 dB steps, and its input short.
* The stage's opamp is a separate ota instance at the level above (sump/sumn to its inputs).
*
* Ports: inp inn      stage inputs (stage 1's outputs)
*        sump sumn    summing nodes: to the ota's inp / inn
*        endp endn    ends of the feedback strings; endp (side p's string) joins the ota's outn and
*                     endn its outp at the level above (a loop bench opens the loop there)
*        np nn        nodes N2+ and N2-, between R0 and the string: the d2 trim DAC's outputs
*        g0 ... g14   tap selects, one-hot, logic levels 0/vdd: gk gives k dB
*        sh           1 closes the input short across N2+ and N2- (calibration)
*        vdd vss
*
* Gain G = (R_T - x) / (R0 + x) for the tap at x ohm from N2, a ratio of like res_high_po
* resistors (W = 1 um); the tap switches carry no DC current. R0 = 5 kohm: stage 1's output drives
* this stage with about 0 ohm, so a trim current I into N2 acts as I * R0 in series with the stage
* input: the DAC's code step (15.6 nA more on one side, less on the other) is 0.156 mV
* differential at every tap. R_T = 31.07 kohm; the 14 dB tap sits
* 1 kohm above N2 so the noise gain stays finite with the short closed. Tap positions and segment
* lengths from scripts/ladder_lengths.py. The short segments (0.6 to 1 kohm) are mostly head
* resistance; an error there moves a tap by a few ohm in several kohm, well inside 0.3 dB.

.subckt ladder2 inp inn sump sumn endp endn np nn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 sh vdd vss

xr0p inp np vss sky130_fd_pr__res_high_po w=1 l=14.224    $ R0 = 5.00 k: sets the d2 LSB
xr0n inn nn vss sky130_fd_pr__res_high_po w=1 l=14.224

* ---- side p: np -> a14p (14 dB) -> ... -> a0p (0 dB) -> feedback part -> endp
xra14p np   a14p vss sky130_fd_pr__res_high_po w=1 l=1.909    $ x14 = 1.00 k
xra13p a14p a13p vss sky130_fd_pr__res_high_po w=1 l=0.672    $ 598 ohm: 14 -> 13 dB
xra12p a13p a12p vss sky130_fd_pr__res_high_po w=1 l=0.811    $ 644 ohm
xra11p a12p a11p vss sky130_fd_pr__res_high_po w=1 l=0.952    $ 689 ohm
xra10p a11p a10p vss sky130_fd_pr__res_high_po w=1 l=1.094    $ 735 ohm
xra9p  a10p a9p  vss sky130_fd_pr__res_high_po w=1 l=1.233    $ 781 ohm
xra8p  a9p  a8p  vss sky130_fd_pr__res_high_po w=1 l=1.368    $ 825 ohm
xra7p  a8p  a7p  vss sky130_fd_pr__res_high_po w=1 l=1.497    $ 866 ohm
xra6p  a7p  a6p  vss sky130_fd_pr__res_high_po w=1 l=1.617    $ 905 ohm
xra5p  a6p  a5p  vss sky130_fd_pr__res_high_po w=1 l=1.726    $ 941 ohm
xra4p  a5p  a4p  vss sky130_fd_pr__res_high_po w=1 l=1.821    $ 971 ohm
xra3p  a4p  a3p  vss sky130_fd_pr__res_high_po w=1 l=1.899    $ 997 ohm
xra2p  a3p  a2p  vss sky130_fd_pr__res_high_po w=1 l=1.960    $ 1017 ohm
xra1p  a2p  a1p  vss sky130_fd_pr__res_high_po w=1 l=2.002    $ 1030 ohm
xra0p  a1p  a0p  vss sky130_fd_pr__res_high_po w=1 l=2.023    $ 1037 ohm: x0 = 13.04 k
xrf1p  a0p  mfp  vss sky130_fd_pr__res_high_po w=1 l=26.594   $ 2 x 9.02 k = R0 + x0: 0 dB
xrf2p  mfp  endp vss sky130_fd_pr__res_high_po w=1 l=26.594

* ---- side n: the mirror image
xra14n nn   a14n vss sky130_fd_pr__res_high_po w=1 l=1.909
xra13n a14n a13n vss sky130_fd_pr__res_high_po w=1 l=0.672
xra12n a13n a12n vss sky130_fd_pr__res_high_po w=1 l=0.811
xra11n a12n a11n vss sky130_fd_pr__res_high_po w=1 l=0.952
xra10n a11n a10n vss sky130_fd_pr__res_high_po w=1 l=1.094
xra9n  a10n a9n  vss sky130_fd_pr__res_high_po w=1 l=1.233
xra8n  a9n  a8n  vss sky130_fd_pr__res_high_po w=1 l=1.368
xra7n  a8n  a7n  vss sky130_fd_pr__res_high_po w=1 l=1.497
xra6n  a7n  a6n  vss sky130_fd_pr__res_high_po w=1 l=1.617
xra5n  a6n  a5n  vss sky130_fd_pr__res_high_po w=1 l=1.726
xra4n  a5n  a4n  vss sky130_fd_pr__res_high_po w=1 l=1.821
xra3n  a4n  a3n  vss sky130_fd_pr__res_high_po w=1 l=1.899
xra2n  a3n  a2n  vss sky130_fd_pr__res_high_po w=1 l=1.960
xra1n  a2n  a1n  vss sky130_fd_pr__res_high_po w=1 l=2.002
xra0n  a1n  a0n  vss sky130_fd_pr__res_high_po w=1 l=2.023
xrf1n  a0n  mfn  vss sky130_fd_pr__res_high_po w=1 l=26.594
xrf2n  mfn  endn vss sky130_fd_pr__res_high_po w=1 l=26.594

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

* ---- input short across N2+ / N2- (Rsw <= 0.1 R0 = 500 ohm at ss_cold)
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
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ ~350 ohm at ss_cold with the pfet
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ladder2_short
