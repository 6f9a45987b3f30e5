* dac7: 7-bit binary current-steering trim DAC

.subckt dac7 b0 b1 b2 b3 b4 b5 b6 op on ib vdd vss

* diode: 512 units, so Iu = ib/512 (15.6 nA at the d DACs' 8 uA, 13.7 nA at the t DACs' 7 uA);
* four times the current the units need, so the gate line wakes four times faster
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=512 mult=512   $ 512 x (0.5/8): Iu = ib/512
cw_ib ib vss 5f   $ wire load estimate: gate line along the sinks

* unit sinks, 2^k units of 0.5/8 for bit k, each weight m copies of the one unit (mult = m for the
* mismatch of m units): one device of 2^k fingers took another corner shift than one finger, and
* the 63 -> 64 step was 0.04 LSB at ff_cold and 1.72 LSB at ss_cold
xs0 c0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1   $ 1 unit
xs1 c1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2   $ 2 units
xs2 c2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4   $ 4 units
xs3 c3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8   $ 8 units
xs4 c4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16   $ 16 units
xs5 c5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32   $ 32 units
xs6 c6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64   $ 64 units

* steering, one bit cell each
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

* dac7_steer: one bit's inverters and steering pair; b = 1 draws the weight from op
.subckt dac7_steer b c op on vdd vss
xi1p bb b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter: the cell's own input load
xi1n bb b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p bd bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ second inverter: true phase for the op switch
xi2n bd bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt pair, 0.42/0.5: near threshold at bit 6's 1 uA; both conduct at the crossing, so the sink's drain never collapses
xwp c bd op vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn c bb on vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dac7_steer
