* ota - fully differential two-stage Miller opamp of the VGA (stage 1, stage 2, output buffer)
*
* Ports (in order):
*   inp inn    inputs; input common mode 0.5*vdd; outp - outn = A*(inp - inn)
*   outp outn  outputs; common mode held at vcm by the CMFB
*   trp trn    offset-trim inputs = gates of the auxiliary pair; Rt (92 k) from each to vtr inside;
*              the dac7 outside sinks code*Iu from trp and (127-code)*Iu from trn.
*              Raising the code lowers outp - outn (input-referred offset moves negative):
*              about -0.1 mV input-referred a code at tt with Iu = 15.6 nA.
*   vtr        return of the trim resistors (about 0.55*vdd, 10 k Thevenin, outside)
*   vcm        output common-mode reference (0.5*vdd divider; gate load only)
*   ib         bias input: 10 uA sourced into it from outside; NMOS diode here, mirrored from it
*   vdd vss    supply 1.62 to 1.98 V
*
* Topology: NMOS lvt input pair (4 identical units a side) with NMOS cascodes, PMOS loads split into
* a fixed part (mirrored from replicas of the input pair that share its tail) and a CMFB part; PMOS
* common-source second stage with NMOS sinks; Miller MIM caps with poly nulling resistors; output
* common mode sensed by poly resistors (MIM caps across them) into an NMOS error pair against vcm,
* whose diode mirrors into the CMFB loads. The auxiliary pair (gates trp/trn) has split sources,
* its own tail each and a poly resistor Rd between the sources, so its Gm is about 1/(Rd + 2/gm),
* with Rd about 3/4 of that; it adds its currents at the input pair's drains.
*
* Unit input transistor (the bias block's replica copies it): sky130_fd_pr__nfet_01v8_lvt
*   w=10 l=0.5 nf=1 at 12.8 uA drain current (tt; 13.4 uA ss_cold), gm 0.25 mS at tt.
*
* Bias: every current is a copy of ib (mirror fingers 2.8 um / 0.5 um, 10 uA a finger):
*   tail 117 uA (pair 2 x 51 uA, replicas 2 x 5 uA, cascode-bias branch 5 uA), second stage
*   2 x 294 uA, CMFB error pair 73 uA, auxiliary tails 2 x 15 uA, cascode bias 5 uA.
*   About 815 uA from vdd at tt (868 uA at ss_cold) plus the 10 uA into ib.
* Power-down: with ib = 0 every mirror is off, a small detector (xmpd*) pulls the first-stage
*   outputs and the PMOS bias nodes to vdd, so the second stage is off and the outputs float;
*   leakage only (5 nA tt, 24 nA ss_hot). After ib steps on, the output CM is within 1 mV of
*   its final value in 0.15 us (all four corners).
* Budget it was sized to: GBW >= 80 MHz in its stage, A0 >= 60 dB, <= 1.0 mA, phase margin
*   >= 45 deg of the differential loop (buffer and stage-1 networks) and of the CM loop,
*   +/-0.3 V a side at 1.62 V, input offset sigma <= 2.5 mV, trim span >= +/-10 mV.
*   Figures: benches/blocks/ota_ac.sp and ota_trim.sp.

.subckt ota inp inn outp outn trp trn vtr vcm ib vdd vss

* ---------------- bias: NMOS diode on ib, every NMOS current copied from it (units of 2.8/0.5,
* written as m copies of the unit with mult = m: devices of different finger counts take different
* corner shifts in these models, see dac7)
* diode: 10 uA in one 2.8 um finger; L = 0.5 keeps the gate area on ib small for a fast wake
xmb0  ib   ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* main tail, 11 units (117 uA): pair + replicas + cascode-bias branch; Vds 0.17 V at ss_cold
xmt   t    ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=11 mult=11
* second-stage sinks, 25 units (294 uA each): gm2 2.3 mS into 1 pF and the 10 k feedback
xms1  outp ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=25 mult=25
xms2  outn ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=25 mult=25
* CMFB error-pair tail, 7 units (73 uA): 36 uA a side = one CMFB load each (mirror 1:1)
xmet  te   ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=7 mult=7
* auxiliary-pair tails (15 uA each): must exceed the largest trim current swing (about 7 uA)
xmat1 sa1  ib vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmat2 sa2  ib vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* cascode-bias reference (5 uA) into a PMOS diode, so the cascode bias never depends on the tail
xmbq  vbq  ib vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmbqd vbq vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- cascode bias: a battery from the tail node, vcas = t + 5 uA*50 k + Vgs
* so the input pair keeps about 0.25 V of Vds over the whole input common-mode range
xmir  vcas vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode at the cascodes' current density (5 uA in 1.7 um vs 67 uA in 20 um)
xmbd  vcas vcas bb vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* 50 k: 0.25 V of pair Vds
xrb   bb   t  vss sky130_fd_pr__res_high_po w=0.69 l=105

* ---------------- input pair: 4 identical units a side, W/L 10/0.5, 12.8 uA each (weak inversion,
* gm/Id 19): gm 1.0 mS a side sets GBW with Cc; 20 um2 a side for offset sigma < 2.5 mV;
* input capacitance about 0.1 pF keeps the summing-node pole of the 22.4 k network above 140 MHz
xm1p0 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n0 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n1 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p2 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n2 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p3 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n3 d2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replicas (5 uA each, same density as the units) share the tail and feed the fixed-load diode:
* if the input common mode ever starves the tail, the fixed loads starve with it (no latch-up
* with the outputs at ground); their sum cancels the differential signal
xmr1  vbp inp t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2  vbp inn t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascodes: lift the first-stage output resistance to that of the loads
xmc1  a1 vcas d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc2  a2 vcas d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------- first-stage loads (each side carries 51 uA pair + 15 uA aux = 66 uA)
* fixed part: 2.5 x (12.6/4) the 10 uA replica current = 31 uA; L = 2 for output resistance
xmbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf1  a1  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.6 l=2 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78
xmf2  a2  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.6 l=2 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78
* CMFB part: 36 uA, 1:1 copy of the error-pair diode; L = 1.5 for gain, no longer so that the
* diode node's pole stays well above the CM loop's 25 to 45 MHz crossover
xml1  a1 vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xml2  a2 vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* ---------------- auxiliary (trim) pair: drains on the input pair's drains, same sense as inp/inn
* W/L 20/0.5 at 15 uA: gm 0.32 mS, so 2/gm = 6 k against Rd = 20 k (Gm about 1/26 k)
xma1  d1 trp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma2  d2 trn sa2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Rd = 20 k: trim span +/-10.5 mV input-referred at ff_cold (largest gm1), 12.6 mV at tt
xrd   sa1 sa2 vss sky130_fd_pr__res_high_po w=0.69 l=42
* Rt = 92 k each (two 46 k in series): 127*Iu*Rt = 0.18 V of gate swing with Iu = 15.6 nA, the
* most the aux tails' headroom allows at ss_cold
xrt1a trp rt1 vss sky130_fd_pr__res_high_po w=0.69 l=97
xrt1b rt1 vtr vss sky130_fd_pr__res_high_po w=0.69 l=97
xrt2a trn rt2 vss sky130_fd_pr__res_high_po w=0.69 l=97
xrt2b rt2 vtr vss sky130_fd_pr__res_high_po w=0.69 l=97

* ---------------- second stage: PMOS common source, 294 uA a side
* W/L 90/0.5: gm2 2.3 mS (non-dominant pole near 0.3 GHz with 1 pF), Vsg 0.84 V at ss_cold
xmo1  outp a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=6 ad=26.1 as=26.1 pd=183.5 ps=183.5
xmo2  outn a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=6 ad=26.1 as=26.1 pd=183.5 ps=183.5
* Miller compensation: Cc 1.07 pF (GBW 126 MHz at tt, benches/blocks/ota_ac.sp); Rz about 2 k (> 1/gm2) puts
* a left-half-plane zero near 0.1 GHz. Rz of 1 k left stage 2's differential loop 43 deg of phase
* margin at ss_cold (cold raises the weak-inversion gm and the crossover with it); 2 k gives
* 53 deg there and 58 deg at ff_cold, with the loop gain staying below its crossover value above
* it and at least 14 dB of gain margin (`signoff sim signoff/vga.toml loop` at each corner). Much larger Rz lifts the high-frequency
* plateau of the loop gain (about gm1*Rz*beta) towards 0 dB
xrz1  a1 z1 vss sky130_fd_pr__res_high_po w=1.41 l=6
xrz2  a2 z2 vss sky130_fd_pr__res_high_po w=1.41 l=6
xcc1  z1 outp sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcc2  z2 outn sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* ---------------- CMFB: resistive sensing of the outputs (60 k each: a light load on the outputs)
xrs1  outp vs vss sky130_fd_pr__res_high_po w=0.69 l=126
xrs2  outn vs vss sky130_fd_pr__res_high_po w=0.69 l=126
* 0.1 pF across each sense resistor: cancels the sense node's pole with the error pair's gate
xcs1  outp vs sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2  outn vs sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* error pair against vcm (lvt, weak inversion: works at vcm = 0.81 V, ss_cold)
xme1  vcmfb vs  te vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2  ve2   vcm te vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* diodes: the sense side drives the CMFB loads (outputs high -> more load current -> outputs fall);
* the vcm side is its twin for balance
xmed1 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmed2 ve2   ve2   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* ---------------- power-down detector: x is low while ib flows, high when ib = 0
* 0.7 uA sink (a copy of ib) against a weak pull-up (two 0.42/7.9 PMOS in series, < 0.6 uA)
xmpd1 x  ib  vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpd2a x  vss xm  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2b xm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter: y = vdd while active, 0 when ib = 0 (no static current in either state)
xmpd3 y  x   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd4 y  x   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-ups, on only when ib = 0: second stage and PMOS loads off, outputs left floating
xmpu0 a1    y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu1 a2    y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu2 vcmfb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu3 vbp   y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu4 vbq   y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ota
