* ac_stimulus: supply and AC source

vdd  vdd  0 {vdd}
vref vref 0 {vdd}
ven  en   0 {vdd}
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
