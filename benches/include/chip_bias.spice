* chip_bias: the chip's bias current, switched by en

.subckt chip_bias vdd vref_supply en out vss
iref  pref vss dc 10u                 $ the chip's reference (ideal: it lies outside the IP)
xmpr  pref pref vref_supply vref_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo  out  pref sw   vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA output
xmsw  sw   enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ en switch: wide, so its drop leaves the 10 uA nearly constant over temperature
xip   enb  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin   enb  en   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends chip_bias
