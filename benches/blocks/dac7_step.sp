dac7 step: wake, output currents at codes 0/63/64/127, settling and glitch of 63->66->63, supply
* Signoff deck: models, .temp and vdd come from the corner header; cell dac7 from cells/dac7.spice.
* Loads: each output through 5 kohm to an ideal 0.9 V (the stage node N sits near a virtual ground
* through about 5 kohm); a 0 V source in each leg reads the current sunk by the DAC (positive = sunk).
* Bias: ideal source into ib (the bias block's PMOS mirror): 0 until 0.1 us (gate line discharged,
* as after a long power-down), 8 uA from 0.11 us, 0 again from 39.5 us (power-down).
* Bits: 1 ns PWL edges straight into the cell's own input inverters (as the XSPICE bridges drive them).
* Codes: 0 (to 30 us), 127, 63, 64, 63 (33-35 us), 66 (35-37 us), 63 (37-39.5 us).
* wake_us: time after ib returns until the differential current (code 0, full scale) stays within
* 2% of its value at 29.8-30 us.
* LSB = (I(127) - I(0))/127 of the differential current I(op) - I(on) (nominal 31.25 nA);
* mid_step_lsb is the 63 -> 64 step in that LSB (its sigma over mismatch seeds is the matching figure).
* Settling: time after the bit edge (50%) until the differential current stays within 1% of the
* step; 'final' is the mean of the last tenth of each 2 us record. Glitch: peak excursion outside
* [initial, final] after the edge (on this purely resistive load the switch-gate feedthrough shows
* as a spike of tens of ps), and its area (charge) in LSB*ns.
.option reltol=1e-5 abstol=1e-13 vntol=1e-7
vdd vdd 0 {vdd}
ib 0 ib pwl(0 0 0.1u 0 0.11u 8u 39.5u 8u 39.51u 0)
vref ref 0 0.9
rp ref xp 5k
rn ref xn 5k
vmp xp op 0
vmn xn on 0
vb0 b0 0 pwl(0 0 30u 0 30.001u {vdd} 32u {vdd} 32.001u 0 33u 0 33.001u {vdd} 35u {vdd} 35.001u 0 37u 0 37.001u {vdd})
vb1 b1 0 pwl(0 0 30u 0 30.001u {vdd} 32u {vdd} 32.001u 0 33u 0 33.001u {vdd})
vb2 b2 0 pwl(0 0 30u 0 30.001u {vdd} 32u {vdd} 32.001u 0 33u 0 33.001u {vdd} 35u {vdd} 35.001u 0 37u 0 37.001u {vdd})
vb3 b3 0 pwl(0 0 30u 0 30.001u {vdd} 32u {vdd} 32.001u 0 33u 0 33.001u {vdd} 35u {vdd} 35.001u 0 37u 0 37.001u {vdd})
vb4 b4 0 pwl(0 0 30u 0 30.001u {vdd} 32u {vdd} 32.001u 0 33u 0 33.001u {vdd} 35u {vdd} 35.001u 0 37u 0 37.001u {vdd})
vb5 b5 0 pwl(0 0 30u 0 30.001u {vdd} 32u {vdd} 32.001u 0 33u 0 33.001u {vdd} 35u {vdd} 35.001u 0 37u 0 37.001u {vdd})
vb6 b6 0 pwl(0 0 30u 0 30.001u {vdd} 31u {vdd} 31.001u 0 32u 0 32.001u {vdd} 33u {vdd} 33.001u 0 35u 0 35.001u {vdd} 37u {vdd} 37.001u 0)
x1 b0 b1 b2 b3 b4 b5 b6 op on ib vdd 0 dac7
.control
set num_threads=1
save i(vmp) i(vmn) i(vdd) v(ib)
tran 0.2n 44u 0 5n
let idf = i(vmp) - i(vmn)
let isum = i(vmp) + i(vmn)
meas tran i0 avg idf from=29.8u to=30u
meas tran i127 avg idf from=30.8u to=31u
meas tran i63 avg idf from=31.8u to=32u
meas tran i64 avg idf from=32.8u to=33u
meas tran ia avg idf from=34.8u to=35u
meas tran ib66 avg idf from=36.8u to=37u
meas tran ic avg idf from=38.8u to=39u
meas tran isum_on avg isum from=38.8u to=39u
meas tran idd_on avg i(vdd) from=38.8u to=39u
meas tran vib avg v(ib) from=38.8u to=39u
meas tran isum_off avg isum from=43.8u to=44u
meas tran idd_off avg i(vdd) from=43.8u to=44u
let lsb = (i127 - i0)/127
let mid_step_lsb = (i64 - i63)/lsb
* wake from a discharged gate line
let t2 = 0.105u
let w = (time gt t2) and (time lt 30u)
let tl = vecmax(w * (abs(idf - i0) gt 0.02*abs(i0)) * time)
let wake_us = (tl - t2) * (tl gt t2) * 1e6
* 63 -> 66 at 35 us
let t0 = 35.0005u
let w = (time gt t0) and (time lt 37u)
let stp = ib66 - ia
let tl = vecmax(w * (abs(idf - ib66) gt 0.01*abs(stp)) * time)
let settle_up_ns = (tl - t0) * (tl gt t0) * 1e9
let hi = ia + (stp gt 0)*stp
let lo = ia + (stp lt 0)*stp
let ex = (idf - hi)*((idf - hi) gt 0) + (lo - idf)*((lo - idf) gt 0)
let glitch_up_lsb = vecmax(w * ex)/lsb
let glitch_up_lsbns = integ(w * ex)[length(time)-1]/lsb*1e9
* 66 -> 63 at 37 us
let t1 = 37.0005u
let w = (time gt t1) and (time lt 39u)
let stp = ic - ib66
let tl = vecmax(w * (abs(idf - ic) gt 0.01*abs(stp)) * time)
let settle_dn_ns = (tl - t1) * (tl gt t1) * 1e9
let hi = ib66 + (stp gt 0)*stp
let lo = ib66 + (stp lt 0)*stp
let ex = (idf - hi)*((idf - hi) gt 0) + (lo - idf)*((lo - idf) gt 0)
let glitch_dn_lsb = vecmax(w * ex)/lsb
let glitch_dn_lsbns = integ(w * ex)[length(time)-1]/lsb*1e9
let idiff_c0_ua = i0*1e6
let idiff_c63_ua = i63*1e6
let idiff_c64_ua = i64*1e6
let idiff_c127_ua = i127*1e6
let lsb_na = lsb*1e9
let idd_on_ua = -idd_on*1e6
let itotal_on_ua = (-idd_on + 8u + isum_on)*1e6
let idd_off_na = -idd_off*1e9
let iout_off_na = isum_off*1e9
let vib_v = vib
print idiff_c0_ua idiff_c63_ua idiff_c64_ua idiff_c127_ua lsb_na mid_step_lsb
print settle_up_ns settle_dn_ns glitch_up_lsb glitch_dn_lsb glitch_up_lsbns glitch_dn_lsbns
print wake_us idd_on_ua itotal_on_ua idd_off_na iout_off_na vib_v
.endc
.end
