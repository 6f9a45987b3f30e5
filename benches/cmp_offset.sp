cmp_offset: comparator input offset
.option reltol=1e-4

* supply and bias
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
xpd pg pg vdb vdb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref pg 0 10u
xpo ib pg vdb vdb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* differential input
vid vid 0 dc 0
esp sp 0 vol='vdd/2 + v(vid)/2'
esn sn 0 vol='vdd/2 - v(vid)/2'
rsp sp inp 1k
rsn sn inn 1k
cinp inp 0 1p
cinn inn 0 1p

* enable and strobe
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
x1 inp inn clk en out ib vdd 0 comparator

.control
set num_threads=1
set lo = -0.04
set hi = 0.04
set ones = 0
repeat 16
  let mid = ($lo + $hi)/2
  set mids = "$&mid"
  alter vid dc = $mids
  tran 0.1n 0.4u 0 1n
  let vh = v(vdd)[0]/2
  let vo = v(out)[length(time) - 1]
  if vo > vh
    set hi = "$mids"
    let ones = $ones + 1
    set ones = "$&ones"
  else
    set lo = "$mids"
  end
  destroy all
end
let vos = ($lo + $hi)/2
let vos_mv = vos*1e3
let bracket_uv = ($hi - $lo)*1e6
let ones_seen = $ones
print vos_mv bracket_uv ones_seen
.endc
.end
