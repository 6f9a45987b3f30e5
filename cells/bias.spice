* bias: current mirrors from the bench current, the common-mode references, and the power-down.
*
* Ports: ibias        10 uA sunk from the chip's bias into an NMOS diode (the chip's source is off
*                     while en = 0; inside, the pin is then tied to vss)
*        en           1 = active; 0 = powered down: every output current 0, dividers off
*        vcm          0.5 * vdd, output common-mode reference (gate loads only)
*        vtr          about 0.58 * vdd at the typical corner, return of the otas' trim resistors:
*                     it sources the three trim DACs' constant 3 x 127 x 15.6 nA = 6 uA
*        io1 io2 iob  10 uA each, sourced into the otas' ib pins (stage 1, stage 2, buffer)
*        icmp         10 uA sourced into the comparator's ib pin
*        id1 id2      8 uA each into the external-offset trim DACs (d1, d2)
*        itb it2 it1  8 uA each into the opamp-offset trim DACs (tb, t2, t1)
*        vdd vss
*
* A plain mirror, no self-biased loop, so nothing needs a start-up circuit: with en = 1 the
* currents follow ibias. Budget <= 0.1 mA of its own (the diode and its mirror 20 uA, vcm divider
* 10 uA, vtr divider 42 uA). Wake: the mirror gates are low-capacitance nodes driven by 10 uA.

.subckt bias ibias en vcm vtr io1 io2 iob icmp id1 id2 itb it2 it1 vdd vss

* ---- en buffer: enb for the NMOS-side switches
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- input diode and the NMOS-to-PMOS turn-around
xmnd  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 10 uA diode, L = 2 for matching and output resistance
xmnpd ibias enb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ power-down: ties ibias (and the NMOS gate) to vss
xmn1  vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 1:1 copy, 10 uA into the PMOS diode
xmpd  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=5 mult=5  $ PMOS diode, 5 units of 2 uA
xmppd vbp   en    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ power-down: pulls the PMOS gates to vdd

* ---- PMOS outputs: the diode's unit (0.8/2, 2 uA) repeated, so a 10 uA output is 5 units, 8 uA
* is 4; written as m copies of the unit (mult = m for the mismatch of m units), since devices of
* different finger counts take different corner shifts in these models (see dac7)
xmo1  io1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=5 mult=5     $ 10 uA to ota 1
xmo2  io2  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=5 mult=5     $ 10 uA to ota 2
xmob  iob  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=5 mult=5     $ 10 uA to the buffer ota
xmocp icmp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=5 mult=5     $ 10 uA to the comparator
xmod1 id1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ 8 uA to the d1 DAC (its wake)
xmod2 id2  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ 8 uA to the d2 DAC (its wake)
xmotb itb  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ 8 uA to the tb DAC (its wake)
xmot2 it2  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ 8 uA to the t2 DAC (its wake)
xmot1 it1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ 8 uA to the t1 DAC (its wake)

* ---- power-down: every output line to vss, so each mirror's gate line (the DAC's 255 units
* above all) starts from 0 V at every wake, whatever the length of the power-down
xz1  io1  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz2  io2  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb  iob  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzc  icmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzd1 id1  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzd2 id2  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xztb itb  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzt2 it2  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzt1 it1  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- vcm = vdd/2: 2 x 90 kohm (10 uA), switched at both ends so the midpoint stays centred
xmcmt vct enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ off in power-down; ~100 ohm << 90 k
xrcm1 vct  vc1 vss sky130_fd_pr__res_high_po w=1 l=68.1      $ 4 x 22.5 k above vcm
xrcm2 vc1  vc2 vss sky130_fd_pr__res_high_po w=1 l=68.1
xrcm3 vc2  vc3 vss sky130_fd_pr__res_high_po w=1 l=68.1
xrcm4 vc3  vcm vss sky130_fd_pr__res_high_po w=1 l=68.1
xrcm5 vcm  vc5 vss sky130_fd_pr__res_high_po w=1 l=68.1      $ 4 x 22.5 k below vcm
xrcm6 vc5  vc6 vss sky130_fd_pr__res_high_po w=1 l=68.1
xrcm7 vc6  vc7 vss sky130_fd_pr__res_high_po w=1 l=68.1
xrcm8 vc7  vcb vss sky130_fd_pr__res_high_po w=1 l=68.1
xmcmb vcb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ matches the top switch's ~100 ohm

* ---- vtr: Thevenin 10 kohm; open-circuit 0.617 vdd, less 6 uA x 10 k of trim-DAC load
xmtrt vtt enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ off in power-down
xrtr1 vtt  vt1 vss sky130_fd_pr__res_high_po w=1 l=23.76     $ 2 x 8.1 k = 16.2 k above vtr
xrtr2 vt1  vtr vss sky130_fd_pr__res_high_po w=1 l=23.76
xrtr3 vtr  vt3 vss sky130_fd_pr__res_high_po w=1 l=39.0      $ 2 x 13.05 k = 26.1 k below vtr
xrtr4 vt3  vss vss sky130_fd_pr__res_high_po w=1 l=39.0

cw_vcm vcm vss 50f   $ wire load estimate: vcm runs to three otas
cw_vtr vtr vss 50f   $ wire load estimate: vtr runs to three otas
.ends bias
