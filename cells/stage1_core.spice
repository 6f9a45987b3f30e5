* stage1_core: first gain stage, ladder1, input shunt and short

.subckt stage1_core inp inn outp outn endp endn np nn trp trn vtr vcm ib g0 g14 g18 sh vdd vss

xota sump sumn outp outn trp trn vtr vcm ib vdd vss ota

* ladder1: one res_high_po unit throughout, so each gain is a ratio of unit counts at every corner
* (counts from scripts/ladder_lengths.py: 0, 13.979 and 18.062 dB, R_T 49 units).
* Side p runs inp, R0, np, the taps, endp (joined to outn above); side n mirrors it
xr1p inp u1p vss sky130_fd_pr__res_high_po w=1.41 l=2.27        $ 800 ohm at tt; W 1.41: the heads' mismatch hold stage 1's gain to about 0.03 dB sigma (0.07 at W 0.69)
xr2p u1p u2p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr3p u2p u3p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr4p u3p u4p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr5p u4p np vss sky130_fd_pr__res_high_po w=1.41 l=2.27         $ R0 = 5 units, 4.0 k at tt: the d1 step with the 1 kohm source
xr6p np a18p vss sky130_fd_pr__res_high_po w=1.41 l=2.27        $ 18 dB tap 1 unit above N: the noise gain stays finite with the short closed
xr7p a18p u7p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr8p u7p u8p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr9p u8p a14p vss sky130_fd_pr__res_high_po w=1.41 l=2.27       $ 14 dB tap 4 units above N
xr10p a14p u10p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr11p u10p u11p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr12p u11p u12p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr13p u12p u13p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr14p u13p u14p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr15p u14p u15p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr16p u15p u16p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr17p u16p u17p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr18p u17p u18p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr19p u18p u19p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr20p u19p u20p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr21p u20p u21p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr22p u21p u22p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr23p u22p u23p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr24p u23p u24p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr25p u24p u25p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr26p u25p u26p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr27p u26p a0p vss sky130_fd_pr__res_high_po w=1.41 l=2.27      $ 0 dB tap 22 units above N
xr28p a0p u28p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr29p u28p u29p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr30p u29p u30p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr31p u30p u31p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr32p u31p u32p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr33p u32p u33p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr34p u33p u34p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr35p u34p u35p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr36p u35p u36p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr37p u36p u37p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr38p u37p u38p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr39p u38p u39p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr40p u39p u40p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr41p u40p u41p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr42p u41p u42p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr43p u42p u43p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr44p u43p u44p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr45p u44p u45p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr46p u45p u46p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr47p u46p u47p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr48p u47p u48p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr49p u48p u49p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr50p u49p u50p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr51p u50p u51p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr52p u51p u52p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr53p u52p u53p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr54p u53p endp vss sky130_fd_pr__res_high_po w=1.41 l=2.27     $ feedback part 27 units = R0 + x0

xr1n inn u1n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr2n u1n u2n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr3n u2n u3n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr4n u3n u4n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr5n u4n nn vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr6n nn a18n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr7n a18n u7n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr8n u7n u8n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr9n u8n a14n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr10n a14n u10n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr11n u10n u11n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr12n u11n u12n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr13n u12n u13n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr14n u13n u14n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr15n u14n u15n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr16n u15n u16n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr17n u16n u17n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr18n u17n u18n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr19n u18n u19n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr20n u19n u20n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr21n u20n u21n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr22n u21n u22n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr23n u22n u23n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr24n u23n u24n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr25n u24n u25n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr26n u25n u26n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr27n u26n a0n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr28n a0n u28n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr29n u28n u29n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr30n u29n u30n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr31n u30n u31n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr32n u31n u32n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr33n u32n u33n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr34n u33n u34n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr35n u34n u35n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr36n u35n u36n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr37n u36n u37n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr38n u37n u38n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr39n u38n u39n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr40n u39n u40n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr41n u40n u41n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr42n u41n u42n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr43n u42n u43n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr44n u43n u44n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr45n u44n u45n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr46n u45n u46n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr47n u46n u47n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr48n u47n u48n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr49n u48n u49n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr50n u49n u50n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr51n u50n u51n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr52n u51n u52n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr53n u52n u53n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr54n u53n endn vss sky130_fd_pr__res_high_po w=1.41 l=2.27

* input shunt: switched in with the 0 dB tap, so the input resistance is alike at both taps
xq1 inp q1 vss sky130_fd_pr__res_high_po w=1.41 l=2.27          $ 27 units: 2 x 27 || 27 = 2 x 9 units, the 14 dB tap's input resistance, at every res corner
xq2 q1 q2 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq3 q2 q3 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq4 q3 q4 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq5 q4 q5 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq6 q5 q6 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq7 q6 q7 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq8 q7 q8 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq9 q8 q9 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq10 q9 q10 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq11 q10 q11 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq12 q11 q12 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq13 q12 qp vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xsq qp qn g0 vdd vss stage1_shunt
xq14 qn q14 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq15 q14 q15 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq16 q15 q16 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq17 q16 q17 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq18 q17 q18 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq19 q18 q19 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq20 q19 q20 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq21 q20 q21 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq22 q21 q22 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq23 q22 q23 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq24 q23 q24 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq25 q24 q25 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq26 q25 q26 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xq27 q26 inn vss sky130_fd_pr__res_high_po w=1.41 l=2.27

* tap switches: no DC current, so Ron only adds a pole with the ota's input capacitance
xs0p  a0p  sump g0  vdd vss stage1_tap
xs14p a14p sump g14 vdd vss stage1_tap
xs18p a18p sump g18 vdd vss stage1_tap
xs0n  a0n  sumn g0  vdd vss stage1_tap
xs14n a14n sumn g14 vdd vss stage1_tap
xs18n a18n sumn g18 vdd vss stage1_tap

* input short across N1+ and N1- (plan: Rsw <= 0.1 R0 = 400 ohm)
xsh np nn sh vdd vss stage1_short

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
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ with the pfet 360 ohm at tt, 1.7 kohm at ss_cold
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends stage1_short

* Shunt switch: lvt transmission gate in the middle of the shunt, where it sits at the input common
* mode and carries almost no signal swing.
.subckt stage1_shunt a b ctl vdd vss
xip ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ inverter sized for the larger gates
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ with the pfet 0.84 kohm at mid-rail at ss_cold (1.62 V, -40 C), 0.21 kohm at tt (operating point of the gate alone)
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ stage1 bench at ss_cold: Rin 2.4% high at 0 dB, the source's loss 0.022 dB apart between taps
.ends stage1_shunt
