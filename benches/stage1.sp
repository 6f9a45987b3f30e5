stage1: stage 1 gain and input resistance at its taps
.include $ROOT/cells/ladder2.spice
.include $ROOT/cells/ota.spice

* supply, references and bias
vdd  vdd 0 {vdd}
vss  vss 0 0
vcm  vcm 0 {vdd/2}
vtrs vtrs 0 {0.55*vdd}
rtr  vtrs vtr 10k
ib1  vdd ib1 10u
ib2  vdd ib2 10u

* source: 1 kohm in each leg
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

* trim DACs at mid-code: t1, d1 (stage 1), t2, d2 (stage 2)
it1p tp1 0 1u
it1n tn1 0 0.984375u
id1p n1p 0 1u
id1n n1n 0 0.984375u
it2p tp2 0 1u
it2n tn2 0 0.984375u
id2p n2p 0 1u
id2n n2n 0 0.984375u

* stage 1 (the block): taps g0 / g14 set below, g18 and the short open
vg0  g0  0 dc 0
vg14 g14 0 dc 0
vg18 g18 0 dc 0
vsh1 sh1 0 dc 0
xs1 inp inn o1p o1n o1n o1p n1p n1n tp1 tn1 vtr vcm ib1 g0 g14 g18 sh1 vdd vss stage1_core

* stage 2: ladder2 at 14 dB, short open, into its ota
vh2  h2 0 dc {vdd}
xl2 o1p o1n s2p s2n o2n o2p n2p n2n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 h2 0 vdd vss ladder2
xo2 s2p s2n o2p o2n tp2 tn2 vtr vcm ib2 vdd vss ota

.control
set num_threads=1
op
let vh = v(vdd)
set vhs = "$&vh"
* 0 dB tap
alter vg0 dc=$vhs
alter vg14 dc=0
ac lin 1 100k 100k
let g = db(mag((v(o1p) - v(o1n)) / (v(inp) - v(inn))))
echo "gdb_0 = $&g"
let rin = mag((v(inp) - v(inn)) / ((v(sp) - v(inp) - v(sn) + v(inn)) / 2k))
echo "rin_0 = $&rin"
* 14 dB tap
alter vg0 dc=0
alter vg14 dc=$vhs
ac lin 1 100k 100k
let g = db(mag((v(o1p) - v(o1n)) / (v(inp) - v(inn))))
echo "gdb_14 = $&g"
let rin = mag((v(inp) - v(inn)) / ((v(sp) - v(inp) - v(sn) + v(inn)) / 2k))
echo "rin_14 = $&rin"
.endc
.end
