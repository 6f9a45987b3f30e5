* stage1_core: first gain stage of the VGA (ota + ladder1 + input short); the block to be drawn.
*
* Ports: inp inn      stage inputs (the IP's input pins, each driven through the 1 kohm source)
*        outp outn    the ota's outputs (stage outputs; outp - outn = +G * (inp - inn))
*        endp endn    the ends of the feedback strings; endp (side p's string) joins outn and endn
*                     joins outp at the level above, so a loop bench can open the loop there
*        np nn        nodes N1+ and N1-, between R0 and the string: the d1 trim DAC's outputs
*        trp trn vtr  the ota's aux-pair trim inputs and their resistor return (t1 trim DAC)
*        vcm ib       common-mode reference; 10 uA bias current sourced in (0 = powered down)
*        g0 g14 g18   tap selects, one-hot, logic levels 0/vdd (g18 for calibration only)
*        sh           1 closes the input short across N1+ and N1- (calibration)
*        vdd vss
*
* Gain from the pins G = (R_T - x) / (R0 + x), with the ota's summing input switched to the tap at
* x ohm from N: a ratio of like res_high_po resistors, W = 1 um. The tap switch carries no DC
* current. R0 = 4 kohm, so a trim current I into N acts as I * (R0 + 1 kohm source) in series with
* the source: the DAC's code step (15.6 nA more on one side, less on the other) is 0.156 mV
* differential at every tap. Tap positions and lengths from
* scripts/ladder_lengths.py (R_T = 40.7 kohm; taps at x = 1.00 k (18 dB), 3.44 k (14 dB), 18.36 k
* (0 dB)). The 18 dB tap sits 1 kohm above N, so with the short closed the ota's noise gain stays
* finite (about 1 + 39.7k/1k = 41) during the t1 search.

.subckt stage1_core inp inn outp outn endp endn np nn trp trn vtr vcm ib g0 g14 g18 sh vdd vss

* ---- the opamp: summing inputs sump/sumn come from the selected taps
xota sump sumn outp outn trp trn vtr vcm ib vdd vss ota

* ---- side p: inp -> R0 -> np -> string -> endp (joins outn); taps a18p, a14p, a0p
xr0p  inp  np   vss sky130_fd_pr__res_high_po w=1 l=11.145   $ R0 = 4.00 k: sets the d1 LSB with the 1k source
xrap  np   a18p vss sky130_fd_pr__res_high_po w=1 l=1.909    $ x18 = 1.00 k: finite noise gain when shorted
xrbp  a18p a14p vss sky130_fd_pr__res_high_po w=1 l=6.336    $ 2.44 k: x14 = 3.44 k gives 14 dB
xrc1p a14p mc1p vss sky130_fd_pr__res_high_po w=1 l=21.798   $ 2 x 7.46 k: x0 = 18.36 k gives 0 dB
xrc2p mc1p a0p  vss sky130_fd_pr__res_high_po w=1 l=21.798
xrd1p a0p  md1p vss sky130_fd_pr__res_high_po w=1 l=21.776   $ 3 x 7.45 k: R_T - x0 = 22.36 k feedback at 0 dB
xrd2p md1p md2p vss sky130_fd_pr__res_high_po w=1 l=21.776
xrd3p md2p endp vss sky130_fd_pr__res_high_po w=1 l=21.776

* ---- side n: the mirror image
xr0n  inn  nn   vss sky130_fd_pr__res_high_po w=1 l=11.145
xran  nn   a18n vss sky130_fd_pr__res_high_po w=1 l=1.909
xrbn  a18n a14n vss sky130_fd_pr__res_high_po w=1 l=6.336
xrc1n a14n mc1n vss sky130_fd_pr__res_high_po w=1 l=21.798
xrc2n mc1n a0n  vss sky130_fd_pr__res_high_po w=1 l=21.798
xrd1n a0n  md1n vss sky130_fd_pr__res_high_po w=1 l=21.776
xrd2n md1n md2n vss sky130_fd_pr__res_high_po w=1 l=21.776
xrd3n md2n endn vss sky130_fd_pr__res_high_po w=1 l=21.776

* ---- tap switches (no DC current: Ron only adds a pole with the ota's input capacitance)
xs0p  a0p  sump g0  vdd vss stage1_tap
xs14p a14p sump g14 vdd vss stage1_tap
xs18p a18p sump g18 vdd vss stage1_tap
xs0n  a0n  sumn g0  vdd vss stage1_tap
xs14n a14n sumn g14 vdd vss stage1_tap
xs18n a18n sumn g18 vdd vss stage1_tap

* ---- input short across N1+ / N1- (Rsw <= 0.1 R0 = 400 ohm at ss_cold)
xsh np nn sh vdd vss stage1_short

* ---- estimated wire loads (removed once the block is drawn and extracted)
cw_sp sump vss 15f   $ wire load estimate: summing node, taps to the ota input
cw_sn sumn vss 15f   $ wire load estimate
cw_np np   vss 10f   $ wire load estimate: N1 with the DAC line
cw_nn nn   vss 10f   $ wire load estimate
.ends stage1_core

* Tap switch: lvt transmission gate with its own input inverter (ctl = 1 closes).
* lvt devices conduct at mid-rail at ss_cold (1.62 V, -40 C), where regular ones barely do.
.subckt stage1_tap a b ctl vdd vss
xip ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ input inverter: minimum, drives two gates
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1 kohm at ss_cold: pole >> GBW with ~0.2 pF
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ keeps Ron flat near mid-rail
.ends stage1_tap

* Input short: wider lvt transmission gate, Rsw <= 0.1 * R0 so what leaks through it stays small.
.subckt stage1_short a b ctl vdd vss
xip ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ inverter sized for the larger gates
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ ~300 ohm at ss_cold with the pfet
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends stage1_short
