* ladderb: the output buffer's resistor network (0 dB) and its input short.
* Like the gain stages, the input resistor is split by R0 at node Nb, so the short used while the
* buffer's own offset is searched closes across Nb+ and Nb-, not across ota2's outputs.
*
* Ports: inp inn      buffer inputs (stage 2's outputs)
*        sump sumn    summing nodes: to the buffer ota's inp / inn
*        endp endn    ends of the feedback resistors; endp joins the buffer ota's outn (voutn) and
*                     endn its outp (voutp) at the level above (a loop bench opens the loop there)
*        sh           1 closes the short across Nb+ and Nb- (calibration step 1)
*        vdd vss
*
* Rin = R0 + x = 5 k + 5 k and Rf = 10 k, like res_high_po resistors (W = 1 um): gain 1 from the
* ratio; the buffer's noise gain with the short closed is 1 + 10k/5k = 3. 10 kohm keeps stage 2's
* output load light (about 10 k to a virtual ground) while the buffer's 1 pF outputs see
* 10 kohm of feedback in parallel.

.subckt ladderb inp inn sump sumn endp endn sh vdd vss
xr0p inp nbp  vss sky130_fd_pr__res_high_po w=1 l=14.224   $ R0 = 5.00 k
xrxp nbp sump vss sky130_fd_pr__res_high_po w=1 l=14.224   $ x = 5.00 k: noise gain 3 when shorted
xrfp sump endp vss sky130_fd_pr__res_high_po w=1 l=29.618  $ Rf = 10.0 k = R0 + x: 0 dB
xr0n inn nbn  vss sky130_fd_pr__res_high_po w=1 l=14.224
xrxn nbn sumn vss sky130_fd_pr__res_high_po w=1 l=14.224
xrfn sumn endn vss sky130_fd_pr__res_high_po w=1 l=29.618

xsh nbp nbn sh vdd vss ladderb_short

cw_sp sump vss 10f   $ wire load estimate
cw_sn sumn vss 10f   $ wire load estimate
.ends ladderb

* Input short across Nb+ / Nb-: lvt transmission gate with its own inverter, Rsw <= 0.1 * R0.
.subckt ladderb_short a b ctl vdd vss
xip ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ inverter sized for the larger gates
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn a ctl  b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ ~350 ohm at ss_cold with the pfet
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ladderb_short
