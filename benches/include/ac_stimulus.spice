* ac_stimulus: supply, enable and source for the AC benches (bench part). The source sits at
* common mode vdd/2 with a differential AC amplitude of 1 V (0.5 V each leg, in antiphase).
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
