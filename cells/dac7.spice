* dac7: 7-bit binary current DAC with differential outputs (trim t and trim d of the VGA)
*
* Ports: b0..b6   code bits, LSB first, logic levels 0/vdd; each drives this cell's own inverters
*        op on    outputs: op sinks code*Iu, on sinks (127 - code)*Iu (the sum is always 127*Iu)
*        ib       bias input: 8 uA sourced into it from the bias block (0 = powered down)
*        vdd vss
*
* Iu = ib/512 = 15.6 nA. A code step moves 2*Iu of differential current: into node N (R0 + driving
* resistance = 5 kohm each side) one LSB is 0.156 mV in series with the stage input, the full
* range +/-9.9 mV; into an ota's trim inputs (92 k each) one LSB is about 0.1 mV input-referred.
* The outputs sit at 0.75 to 1.2 V (N nodes near vdd/2, trim inputs near 0.55 vdd less up to
* 0.18 V): the sinks need under 0.3 V, the steering switches the rest.
*
* Matching: every weight is made of identical unit sinks (nfet W/L 0.5/8, one finger each: 2^k
* units for bit k), so the binary ratios are ratios of like devices; the diode is 512 of them.
* Each weight is written as m copies of the one unit device (m on the kit's device, with mult = m
* so that its mismatch draw is that of m units), not as one device of 2^k fingers: here (ngspice,
* SKY130) devices of different finger counts take different corner shifts, and a 64-finger device
* carried 19% less current a finger than one finger at ff_cold and 24% more at ss_cold, which
* made the 63 -> 64 step 0.04 LSB at ff_cold and 1.72 LSB at ss_cold.
* The unit's area (4 um2) is a compromise with the wake time (the gate line of 255 units and the
* diode is charged by ib alone): its current sigma is estimated at several percent, above the plan's 1.5%
* (a mid-code step error under 0.5 LSB); the mismatch runs are not built yet.
* Switching: each bit steers its weight between op and on through an lvt pair whose gates come
* from two inverters in series (b -> bb -> bd); bd and bb cross near vdd/2 with the pair's sources
* low, so both switches conduct through the change (make before break) and the sink's drain never
* collapses: the step settles in a few ns and the glitch stays a fraction of an LSB-microsecond.
* Temperature (a rule, not yet met): a trim set at 27 C must keep its input-referred size at -40
* and 85 C with the codes kept. As trim t, the aux pair's degeneration makes the trim a fixed
* current, while the main pair's gm (a plain mirror at fixed current) falls with heat: ib for the
* t DACs should track the main pair's gm (a constant-gm reference). As trim d, the step is Iu
* times R0 plus the driving resistance: ib for the d DACs should scale as 1/R of res_high_po. Both
* take a plain ibias mirror now. The case (calibrate at 27 C, keep the codes, measure at -40 and
* 85 C) is listed as pending.
* Wake: after a power-down the gate line starts from 0 V and ib alone charges it; its settling
* goes as C/gm of the diode. A diode of 512 units at 8 uA (not 128 at 2 uA) wakes the block in
* 0.66 us instead of 1.14 us at tt (benches/blocks/dac7_step.sp, wake_us), for 6 uA more a DAC.
* Supply: the 8 uA into ib and 127*Iu = 2 uA drawn through the outputs; the inverters draw
* nothing static. Power-down: ib = 0 turns every sink off; the logic keeps the code.

.subckt dac7 b0 b1 b2 b3 b4 b5 b6 op on ib vdd vss

* ---- diode: 512 units carry the 8 uA (Iu each); four times the 2 uA that the units need,
* so that the gate line wakes four times faster for less than twice its capacitance
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=512 mult=512   $ 512 x (0.5/8): Iu = ib/512
cw_ib ib vss 5f   $ wire load estimate: gate line along the sinks

* ---- unit sinks, 2^k units of 0.5/8 for bit k
xs0 c0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1   $ 1 unit
xs1 c1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2   $ 2 units
xs2 c2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4   $ 4 units
xs3 c3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8   $ 8 units
xs4 c4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16   $ 16 units
xs5 c5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32   $ 32 units
xs6 c6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64   $ 64 units

* ---- steering: one bit cell each (inverters and the lvt pair)
xk0 b0 c0 op on vdd vss dac7_steer
xk1 b1 c1 op on vdd vss dac7_steer
xk2 b2 c2 op on vdd vss dac7_steer
xk3 b3 c3 op on vdd vss dac7_steer
xk4 b4 c4 op on vdd vss dac7_steer
xk5 b5 c5 op on vdd vss dac7_steer
xk6 b6 c6 op on vdd vss dac7_steer
cw_op op vss 10f   $ wire load estimate: output line along the bits
cw_on on vss 10f   $ wire load estimate
.ends dac7

* dac7_steer: one bit's input inverters and current-steering pair (private to dac7).
* b = 1: the weight's current c is drawn from op, else from on.
.subckt dac7_steer b c op on vdd vss
xi1p bb b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter: the cell's own input load
xi1n bb b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p bd bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ second inverter: true phase for the op switch
xi2n bd bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt switches, W/L 0.42/0.5: at 1 uA (bit 6) Vgs stays near threshold; both conduct at the crossing
xwp c bd op vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn c bb on vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dac7_steer
