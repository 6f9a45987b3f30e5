* ladderb: buffer resistors and input short

.subckt ladderb inp inn sump sumn endp endn sh vdd vss

* four like units of 5 k a side (W = 2.85 um for matching): R0, x and two in the feedback, so the
* gain is a ratio of unit counts at every corner
xr0p inp nbp  vss sky130_fd_pr__res_high_po w=2.85 l=42.64   $ R0
xrxp nbp sump vss sky130_fd_pr__res_high_po w=2.85 l=42.64   $ x: noise gain 3 when shorted
xrf1p sump mfp vss sky130_fd_pr__res_high_po w=2.85 l=42.64  $ Rf = R0 + x: 0 dB
xrf2p mfp endp vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xr0n inn nbn  vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xrxn nbn sumn vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xrf1n sumn mfn vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xrf2n mfn endn vss sky130_fd_pr__res_high_po w=2.85 l=42.64

xsh nbp nbn sh vdd vss ladderb_short

cw_sp sump vss 10f   $ wire load estimate
cw_sn sumn vss 10f   $ wire load estimate
.ends ladderb

* Input short across Nb+ / Nb-: lvt transmission gate with its own inverter, Rsw <= 0.1 * R0.
.subckt ladderb_short a b ctl vdd vss
xip ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ inverter sized for the larger gates
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ with the pfet 450 ohm at tt, 1.8 to 2.0 kohm at ss_cold
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ladderb_short
