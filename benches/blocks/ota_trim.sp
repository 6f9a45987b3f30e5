ota_trim: input-referred offset of the ota against the trim code, and the trim's sign
* The ota in the output-buffer network (10 k in, 10 k feedback per side, 1 pF + 50 fF loads),
* both sources at vdd/2 (zero input); the offset is referred to the ota input through the noise
* gain 1 + Rf/Rin = 2: vos = (outp - outn)/2.
* Two ideal DC sinks stand in for the dac7: code*Iu from trp and (127 - code)*Iu from trn,
* Iu = 15.625 nA; vtr = 0.55*vdd behind 10 k (the divider's Thevenin resistance); ib = 10 uA.
* Figures: vos_c0_mv, vos_c63_mv, vos_c64_mv, vos_c127_mv, vos_mid_mv (the ota's own offset,
* mean of codes 63 and 64), step_mid_mv (code 63 -> 64), span_mv (smaller of the two end codes'
* distances from mid), sign_code_up (+1 if raising the code raises outp - outn, -1 if it lowers it).

Vdd  vdd 0 {vdd}
Vbi  vbi 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vdd/2}
Ib   vbi ibn 10u
Vtr  vtrs 0 {0.55*vdd}
Rtr  vtrs vtr 10k
Vsb  sb 0 {vdd/2}
Itp  trp 0 {63*15.625n}
Itn  trn 0 {64*15.625n}
xb inpb innb outp outn trp trn vtr vcm ibn vdd vss ota
Rib1 sb inpb 10k
Rfb1 outn inpb 10k
Rib2 sb innb 10k
Rfb2 outp innb 10k
Clb1 outp 0 1.05p
Clb2 outn 0 1.05p

.control
set num_threads=1
* code 0
alter itp dc = 0
alter itn dc = 1.984375e-06
op
let vo = (v(outp)-v(outn))/2*1e3
set s0 = "$&vo"
* code 63
alter itp dc = 0.984375e-06
alter itn dc = 1.0e-06
op
let vo = (v(outp)-v(outn))/2*1e3
set s63 = "$&vo"
* code 64
alter itp dc = 1.0e-06
alter itn dc = 0.984375e-06
op
let vo = (v(outp)-v(outn))/2*1e3
set s64 = "$&vo"
* code 127
alter itp dc = 1.984375e-06
alter itn dc = 0
op
let vo = (v(outp)-v(outn))/2*1e3
set s127 = "$&vo"
let vos_c0_mv = $s0
let vos_c63_mv = $s63
let vos_c64_mv = $s64
let vos_c127_mv = $s127
let vos_mid_mv = ($s63 + $s64)/2
let step_mid_mv = $s64 - $s63
let span_mv = min(abs($s0 - vos_mid_mv), abs($s127 - vos_mid_mv))
let sign_code_up = ($s127 - $s0)/abs($s127 - $s0)
print vos_c0_mv
print vos_c63_mv
print vos_c64_mv
print vos_c127_mv
print vos_mid_mv
print step_mid_mv
print span_mv
print sign_code_up
.endc
.end
