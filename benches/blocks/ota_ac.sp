ota_ac: loop gains, open-loop gain, GBW and supply current of the ota in its two networks
* Two copies of the ota, each in its own network, at the corner that signoff supplies:
*  xb: output buffer - 10 k in from a low-impedance source, 10 k feedback (outn -> inp, outp -> inn),
*      1 pF + 50 fF (comparator) per side;
*  xs: stage 1 at 0 dB - 22.4 k in (1 k source included), 22.4 k feedback, loaded by the next
*      stage's 18 k per side to its virtual ground (an AC ground here).
* ib: 10 uA per ota (the bias block's PMOS mirror); vtr: 0.55*vdd behind 10 k; trim pins at
* mid-scale (63.5*Iu sunk from each, no trim); vcm = vdd/2 (the divider, gate loads only).
* Differential loop: Middlebrook's double injection (Tian's probe) at the break between the ota
* outputs (x) and the network (y): a series voltage source and a shunt current source per side,
* driven in antiphase; T = (Tv*Ti - 1)/(Tv + Ti + 2).
* CM loop: closed-loop response H from the vcm pin to the output common mode, T = H/(1 - H)
* (vcm drives the error pair's other gate, so H = T/(1 + T) with a sense factor of 1; the loop
* itself is inside the cell and cannot be broken from here).
* A0 and GBW: vd(out)/vd(in) of the ota with the loop closed, i.e. loaded as in use (outputs into
* the feedback resistors at a virtual ground); GBW = |A|*f at 2 MHz, ugf where |A| = 1.
* Figures: idd_ua (one ota's vdd current, ib excluded), itot_ua (with ib), ocm_err_mv, a0_*_db,
* gbw_*_mhz, ugf_*_mhz, t0_buf_db, fc_*_mhz, pm_*_deg, tcm0_buf_db, fcm_*_mhz, pmcm_*_deg.

Vdd  vdd  0 {vdd}
Vdd2 vdd2 0 {vdd}
Vbi  vbi  0 {vdd}
Vss  vss  0 0
Vcm  vcm  0 dc {vdd/2} ac 0
Vsb  sb   0 {vdd/2}
Vsbp sbp sb dc 0 ac 0
Vsbn sbn sb dc 0 ac 0

* ---------------- output buffer network
Ib1  vbi ib1 10u
Vtr1 vtr1s 0 {0.55*vdd}
Rtr1 vtr1s vtr1 10k
It1p trp1 0 {63.5*15.625n}
It1n trn1 0 {63.5*15.625n}
xb inpb innb xpb xnb trp1 trn1 vtr1 vcm ib1 vdd vss ota
Vpp  xpb ypb dc 0 ac 0
Vpn  xnb ynb dc 0 ac 0
Iip  0 ypb dc 0 ac 0
Iin  0 ynb dc 0 ac 0
Rib1 sbp inpb 10k
Rfb1 ynb inpb 10k
Rib2 sbn innb 10k
Rfb2 ypb innb 10k
Clb1 ypb 0 1.05p
Clb2 ynb 0 1.05p

* ---------------- stage 1 network at 0 dB
Ib2  vbi ib2 10u
Vtr2 vtr2s 0 {0.55*vdd}
Rtr2 vtr2s vtr2 10k
It2p trp2 0 {63.5*15.625n}
It2n trn2 0 {63.5*15.625n}
xs inps inns xps xns trp2 trn2 vtr2 vcm ib2 vdd2 vss ota
Vsp  xps yps dc 0 ac 0
Vsn  xns yns dc 0 ac 0
Isp  0 yps dc 0 ac 0
Isn  0 yns dc 0 ac 0
Ris1 sbp inps 22.4k
Rfs1 yns inps 22.4k
Ris2 sbn inns 22.4k
Rfs2 yps inns 22.4k
Rls1 yps sb 18k
Rls2 yns sb 18k

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let itot_ua = idd_ua + 10
let ocm_err_mv = ((v(xpb)+v(xnb))/2 - v(vcm))*1e3
print idd_ua
print itot_ua
print ocm_err_mv

* run 1: differential drive at the sources, loop closed
alter @vsbp[acmag]=0.5
alter @vsbn[acmag]=0.5
alter @vsbn[acphase]=180
ac dec 20 10 2e9
let abdb = db((v(xpb)-v(xnb))/(v(inpb)-v(innb)))
let asdb = db((v(xps)-v(xns))/(v(inps)-v(inns)))
meas ac a0_buf_db find abdb at=10
meas ac a0_s1_db find asdb at=10
meas ac ab2m find abdb at=2e6
meas ac as2m find asdb at=2e6
meas ac ugfb when abdb=0 fall=1
meas ac ugfs when asdb=0 fall=1
let gbw_buf_mhz = 2*10^(ab2m/20)
let gbw_s1_mhz = 2*10^(as2m/20)
let ugf_buf_mhz = ugfb/1e6
let ugf_s1_mhz = ugfs/1e6
print a0_buf_db
print a0_s1_db
print gbw_buf_mhz
print gbw_s1_mhz
print ugf_buf_mhz
print ugf_s1_mhz
alter @vsbp[acmag]=0
alter @vsbn[acmag]=0

* run 2: differential voltage injection
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=180
alter @vsp[acmag]=1
alter @vsn[acmag]=1
alter @vsn[acphase]=180
ac dec 40 10 2e9
* run 3: differential current injection
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @vsp[acmag]=0
alter @vsn[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
alter @iin[acphase]=180
alter @isp[acmag]=1
alter @isn[acmag]=1
alter @isn[acphase]=180
ac dec 40 10 2e9
let tvb = -(ac2.v(xpb)-ac2.v(xnb))/(ac2.v(ypb)-ac2.v(ynb))
let iab = ac3.i(vpp)-ac3.i(vpn)
let tib = -iab/(iab+2)
let tb = (tvb*tib-1)/(tvb+tib+2)
let tvs = -(ac2.v(xps)-ac2.v(xns))/(ac2.v(yps)-ac2.v(yns))
let ias = ac3.i(vsp)-ac3.i(vsn)
let tis = -ias/(ias+2)
let ts = (tvs*tis-1)/(tvs+tis+2)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
meas ac t0_buf_db find tbdb at=10
meas ac fcb when tbdb=0 fall=1
meas ac phb find tbph when tbdb=0 fall=1
meas ac fcs when tsdb=0 fall=1
meas ac phs find tsph when tsdb=0 fall=1
let fc_buf_mhz = fcb/1e6
let fc_s1_mhz = fcs/1e6
let pm_buf_deg = 180 + phb
let pm_s1_deg = 180 + phs
print t0_buf_db
print fc_buf_mhz
print pm_buf_deg
print fc_s1_mhz
print pm_s1_deg

* run 4: CM loop, AC on the vcm pin
alter @iip[acmag]=0
alter @iin[acmag]=0
alter @isp[acmag]=0
alter @isn[acmag]=0
alter @vcm[acmag]=1
ac dec 40 10 2e9
let hb = (v(xpb)+v(xnb))/2
let hs = (v(xps)+v(xns))/2
let tcb = hb/(1-hb)
let tcs = hs/(1-hs)
let tcbdb = db(tcb)
let tcbph = 180/pi*cph(tcb)
let tcsdb = db(tcs)
let tcsph = 180/pi*cph(tcs)
meas ac tcm0_buf_db find tcbdb at=10
meas ac fcmb when tcbdb=0 fall=1
meas ac phcb find tcbph when tcbdb=0 fall=1
meas ac fcms when tcsdb=0 fall=1
meas ac phcs find tcsph when tcsdb=0 fall=1
let fcm_buf_mhz = fcmb/1e6
let fcm_s1_mhz = fcms/1e6
let pmcm_buf_deg = 180 + phcb
let pmcm_s1_deg = 180 + phcs
print tcm0_buf_db
print fcm_buf_mhz
print pmcm_buf_deg
print fcm_s1_mhz
print pmcm_s1_deg
.endc
.end
